import itertools
import random
from dataclasses import dataclass

from yadek.transistors import NMOS, PMOS

STARTS = 8
ALL = (1 << STARTS) - 1
CYCLES = 8
JUDGED = 4
SEED = 14
SETTLE_LIMIT = 64

# a ratioed fight goes to the side whose strongest path is wider; a pMOS counts as half an nMOS of the same
# W/L (saturation current at 1.2 V and 25 C: 0.21 against 0.40 mA/um, at 1.08 V and 125 C 0.12 against 0.22)
PMOS_STRENGTH = 0.5


class ModeError(Exception):
    pass


@dataclass
class Mode:
    name: str
    held: dict
    clock: str = None


@dataclass
class Finding:
    cell: str
    mode: str
    net: str
    kind: str
    start: int
    cycle: int


class Network:
    def __init__(self, circuit):
        self.circuit = circuit
        nets = sorted(circuit.nets() | {"VDD", "VSS"})
        self.index = {net: k for k, net in enumerate(nets)}
        self.names = nets
        self.vdd, self.vss = self.index["VDD"], self.index["VSS"]
        self.devices = []
        for device in circuit.devices:
            if device.kind not in (NMOS, PMOS):
                continue
            strength = device.width / device.length * (PMOS_STRENGTH if device.kind == PMOS else 1.0)
            self.devices.append((device.kind == PMOS, self.index[device.gate], self.index[device.ends[0]],
                                 self.index[device.ends[1]], strength))
        channel = {net for d in self.devices for net in d[2:4]}
        gates = {d[1] for d in self.devices}
        self.inputs = sorted(self.names[k] for k in gates - channel
                             if self.names[k] in circuit.labels and self.names[k] not in ("VDD", "VSS"))
        self.outputs = sorted(self.names[k] for k in channel
                              if self.names[k] in circuit.labels and self.names[k] not in ("VDD", "VSS"))

    def reach(self, on, source, blocked):
        # nets joined to source through the devices that on allows, never passing the other supply
        found = {source}
        todo = [source]
        neighbours = {}
        for k, (_, _, a, b, _) in enumerate(self.devices):
            if on(k):
                neighbours.setdefault(a, []).append(b)
                neighbours.setdefault(b, []).append(a)
        while todo:
            net = todo.pop()
            for other in neighbours.get(net, []):
                if other not in found and other != blocked:
                    found.add(other)
                    todo.append(other)
        return found

    def domains(self, levels):
        # nets that a device not held off in the mode can join to VDD (powered) and to VSS (grounded)
        def may_conduct(k):
            is_p, gate = self.devices[k][:2]
            if gate in levels:
                return levels[gate] == (0 if is_p else 1)
            return True

        powered = self.reach(may_conduct, self.vdd, self.vss)
        grounded = self.reach(may_conduct, self.vss, self.vdd)
        return powered, grounded


def start_states(count):
    # bit s of every node is its level in start state s: all 0, all 1, then seeded draws
    draw = random.Random(SEED)
    values = [0] * count
    for node in range(count):
        mask = 1 << 1
        for state in range(2, STARTS):
            if draw.random() < 0.5:
                mask |= 1 << state
        values[node] = mask
    return values


def simulate(network, mode):
    # levels of every start state, phase by phase, and the start states in which each net reached a supply
    count = len(network.names)
    levels = {network.vdd: 1, network.vss: 0}
    for pin, level in mode.held.items():
        levels[network.index[pin]] = level
    powered, grounded = network.domains(levels)
    clock = network.index[mode.clock] if mode.clock else None

    leak = {}
    for net in range(count):
        if net in levels or net == clock:
            continue
        if net not in powered:
            leak[net] = 0
        elif net not in grounded:
            leak[net] = ALL

    values = start_states(count)
    for net, level in levels.items():
        values[net] = ALL if level else 0
    free = [net for net in range(count) if net not in levels and net != clock]
    phases = (1, 0) if clock is not None else (None,)
    joined = []
    for cycle in range(CYCLES):
        for phase in phases:
            if clock is not None:
                values[clock] = ALL if phase else 0
            values, reached = settle(network, values, free, leak)
            joined.append(reached)
    return {"joined": joined, "phases": len(phases), "powered": powered, "values": values}


def settle(network, values, free, leak):
    values = list(values)
    for _ in range(SETTLE_LIMIT):
        on = [conduction(values, device) for device in network.devices]
        high, low = spread(network, on)
        new = list(values)
        fights = []
        for net in free:
            up, down = high[net], low[net]
            fight = up & down
            floating = ALL & ~(up | down)
            kept = values[net] if net not in leak else leak[net]
            new[net] = (up & ~down) | (kept & floating) | (values[net] & fight)
            if fight:
                fights.append((net, fight))
        for net, fight in fights:
            for state in range(STARTS):
                if fight >> state & 1:
                    up, down = widest(network, on, state, network.vdd), widest(network, on, state, network.vss)
                    if up[net] != down[net]:
                        bit = 1 << state
                        new[net] = (new[net] | bit) if up[net] > down[net] else (new[net] & ~bit)
        if new == values:
            break
        values = new
    reached = [high[net] | low[net] for net in range(len(values))]
    return values, reached


def conduction(values, device):
    # a device with its gate on its own drain holds that node a threshold off its source, so it conducts
    is_p, gate, a, b, _ = device
    if gate in (a, b):
        return ALL
    return (~values[gate]) & ALL if is_p else values[gate]


def spread(network, on):
    count = len(network.names)
    high, low = [0] * count, [0] * count
    high[network.vdd] = ALL
    low[network.vss] = ALL
    supplies = (network.vdd, network.vss)
    changed = True
    while changed:
        changed = False
        for k, (_, _, a, b, _) in enumerate(network.devices):
            conducts = on[k]
            if not conducts:
                continue
            for source, sink in ((a, b), (b, a)):
                if sink in supplies:
                    continue
                more_high = high[sink] | (high[source] & conducts)
                more_low = low[sink] | (low[source] & conducts)
                if more_high != high[sink] or more_low != low[sink]:
                    high[sink], low[sink] = more_high, more_low
                    changed = True
    return high, low


def widest(network, on, state, supply):
    # the strength of the widest path from the supply, as the weakest device along it
    count = len(network.names)
    width = [0.0] * count
    width[supply] = float("inf")
    other = network.vss if supply == network.vdd else network.vdd
    changed = True
    while changed:
        changed = False
        for k, (_, _, a, b, strength) in enumerate(network.devices):
            if not on[k] >> state & 1:
                continue
            for source, sink in ((a, b), (b, a)):
                if sink in (supply, other):
                    continue
                value = min(width[source], strength)
                if value > width[sink]:
                    width[sink] = value
                    changed = True
    return width


def judge(network, mode, run):
    # nets that some start state leaves off both supplies for a whole judged cycle, and that drive a powered gate
    joined, phases = run["joined"], run["phases"]
    powered = run["powered"] | {network.vdd}
    live_gates = {gate for _, gate, a, b, _ in network.devices if a in powered or b in powered}
    fixed = {network.vdd, network.vss} | {network.index[p] for p in mode.held}
    if mode.clock:
        fixed.add(network.index[mode.clock])
    findings = []
    for net in range(len(network.names)):
        if net in fixed:
            continue
        for cycle in range(CYCLES - JUDGED, CYCLES):
            restored = 0
            for phase in range(phases):
                restored |= joined[cycle * phases + phase][net]
            missing = ALL & ~restored
            if not missing:
                continue
            name = network.names[net]
            if name in network.outputs:
                kind = "THREE_STATE"
            elif net in live_gates:
                kind = "FLOATING"
            else:
                break
            start = (missing & -missing).bit_length() - 1
            findings.append(Finding(network.circuit.name, mode.name, name, kind, start, cycle + 1))
            break
    return findings


def modes_for(network, described, clock):
    # the modes of the file, with every input it leaves free taken both ways; without a file, every input
    inputs = [pin for pin in network.inputs if pin != clock]
    if clock and clock not in network.inputs:
        raise ModeError(f"{network.circuit.name}: clock {clock} is not an input of the cell")
    if described is None:
        described = [Mode("", {})]
    modes = []
    for mode in described:
        for pin in mode.held:
            if pin not in network.inputs:
                raise ModeError(f"{network.circuit.name}: mode {mode.name or 'static'} holds {pin}, "
                                "which is not an input of the cell")
        free = [pin for pin in inputs if pin not in mode.held]
        for levels in itertools.product((0, 1), repeat=len(free)):
            held = dict(mode.held, **dict(zip(free, levels)))
            words = [mode.name] if mode.name else []
            words += [f"{pin}={level}" for pin, level in zip(free, levels)]
            modes.append(Mode(" ".join(words) or "static", held, clock))
    return modes
