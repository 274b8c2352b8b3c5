import argparse
import json
import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from yadek import spice
from yadek.benches import crossings, read_columns
from yadek.spice import CORNERS, SimulationError, bisect, worst
from yadek.template import ROOT

BUILD = ROOT / "build"
STEPS = 8
# input transitions of every table, 20 to 80 %, in ns
SLEWS = [0.01, 0.02, 0.04, 0.08, 0.16]
PUSH_OUT = 1.10
# the pulse widths in Liberty lie this far above the bisection's passing end, because a pulse whose edges
# take part of its width is judged by the sign-off with its own waveform
PULSE_MARGIN = 1.12
LEVEL = 0.1
NS = 1e-9
PF = 1e-12


class CharacteriseError(Exception):
    pass


def full_swing(slew_ns):
    # a straight ramp whose 20 to 80 % time is slew_ns
    return slew_ns / 0.6 * NS


# the captures of the flip-flops' maximum CK transition search; the second and the fourth keep Q
KEEP_SEQUENCE = (0, 0, 1, 1, 0)


def captures_hold(values, bits, copies, vdd):
    # every copy's Q and QN within LEVEL of their rails at each sample after a fall of CK, and, through each
    # capture that keeps Q, Q and QN on their own side of VDD/2 at their worst
    margin = LEVEL * vdd
    for j in range(copies):
        for k, bit in enumerate(bits):
            if abs(values[f"q{j}_{k}"] - bit * vdd) >= margin or abs(values[f"qn{j}_{k}"] - (1 - bit) * vdd) >= margin:
                return False
            if k and bit == bits[k - 1]:
                q_worst = values[f"q{j}_{k}_min"] if bit else values[f"q{j}_{k}_max"]
                qn_worst = values[f"qn{j}_{k}_max"] if bit else values[f"qn{j}_{k}_min"]
                if (q_worst > vdd / 2) != bool(bit) or (qn_worst > vdd / 2) == bool(bit):
                    return False
    return True


def slowest_passing(passes, low, high, where):
    # the maximum transition: high where it passes, else the log bisection between low and high; each
    # transition is run once
    seen = {}

    def once(slew):
        if slew not in seen:
            seen[slew] = passes(slew)
        return seen[slew]

    if once(high):
        return high
    return bisect(once, low, high, STEPS, scale="log", where=where)


def level_at(times, values, t):
    # a waveform's value at t, linear between its points; t must lie inside the run
    if not times or len(times) != len(values) or not times[0] <= t <= times[-1]:
        raise SimulationError(f"the waveform does not reach {t:.4e} s")
    k = next(i for i in range(1, len(times)) if times[i] >= t) if t > times[0] else 1
    t0, t1 = times[k - 1], times[k]
    return values[k - 1] if t1 == t0 else values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)


def q_follows(times, q, rises, falls, expected, first, vdd, settle):
    # Q of a clocked run against the model. CK starts to rise at rises[k] and to fall at falls[k], and the
    # model takes Q from first to expected[k] at rise k. Where it changes Q, Q crosses VDD/2 once, in its
    # direction, between the start of that rise and the start of the fall; Q crosses it nowhere else. Q is
    # within LEVEL of the model's rail settle after the start of each fall and at the start of the next rise
    if len(expected) != len(rises) or len(falls) != len(rises) or not rises:
        raise SimulationError("q_follows needs one fall and one model level for each rise")
    ends = list(rises[1:]) + [times[-1] if times else 0.0]
    for k, level in enumerate(expected):
        for t in (falls[k] + settle, ends[k]):
            if abs(level_at(times, q, t) - level * vdd) >= LEVEL * vdd:
                return False
    if (level_at(times, q, times[0]) > vdd / 2) != bool(first):
        return False
    bounds = [times[0]] + [t for pair in zip(rises, falls) for t in pair] + [times[-1] + 1.0]
    due = [[]]
    for k, level in enumerate(expected):
        previous = expected[k - 1] if k else first
        due += [[] if level == previous else [+1 if level else -1], []]
    found = [[] for _ in due]
    for direction in (+1, -1):
        for t in crossings(times, q, vdd / 2, direction):
            half = next(i for i in range(len(due)) if bounds[i] <= t < bounds[i + 1])
            found[half].append((t, direction))
    return [[direction for _, direction in sorted(half)] for half in found] == due


def waveform(name, node, start, edges, vdd):
    # a PWL source that starts at start (0 or 1) and ramps to the other rail at each (time, slew_ns);
    # the ramps add, so that two edges closer than a ramp make a pulse that stops short of the rail
    ramps = []
    sign = 1 if start == 0 else -1
    for t, slew_ns in edges:
        ramps.append((t, full_swing(slew_ns), sign))
        sign = -sign
    times = sorted({0.0} | {t for t, _, _ in ramps} | {t + width for t, width, _ in ramps})

    def level(t):
        return start * vdd + sum(s * vdd * min(max((t - t0) / width, 0.0), 1.0) for t0, width, s in ramps)

    return spice.ramp(name, node, [(t, round(level(t), 9)) for t in times])


@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    task: str
    args: tuple = ()


class Cell:
    # how one kind of cell is driven, loaded and measured; subclasses give the recipes
    loads = []

    def __init__(self, name, corner):
        self.name = name
        self.corner = CORNERS[corner]
        self.vdd = self.corner.vdd
        self.netlist = BUILD / "extracted" / f"{name}.spice"

    def folder(self, task):
        return BUILD / "char" / self.name / self.corner.name / task

    def clocked_tables(self, results):
        # the table rows by slew, and the maximum CK transition, which the tables must not pass
        tables = [results[("table", (i,))] for i in range(len(SLEWS))]
        rows = {key: [row[key] for row in tables] for key in tables[0]}
        max_transition = results[("max_transition", ())]
        if SLEWS[-1] > max_transition:
            raise SimulationError(f"{self.name} at {self.corner.name}: the tables reach {SLEWS[-1]} ns of CK "
                                  f"transition, past its maximum of {max_transition:.4f} ns")
        return rows, max_transition

    def simulate(self, task, body, commands, results):
        deck = spice.header(self.corner, [self.netlist], f"{self.name} {task} at {self.corner.name}")
        deck += f"VDD vdd 0 {{vdd}}\n{body}" + spice.control(commands, results)
        where = f"{self.name} at {self.corner.name}, run {task}"
        return spice.run(self.folder(task), deck, results, where)


# The largest time step of the tables and the searches. ngspice still shortens its step at every edge, so
# against runs at 2 ps (1 ps for the flip-flop searches) every constraint, pulse width and maximum
# transition came out the same, delays within 0.6 % and transitions within 1.5 %, in a third of the time.
TABLE_STEP = 10e-12


def tran(stop, step=0.5e-12):
    return f"tran {step:.3e} {stop:.6e}"


def run_job(job):
    cell = RECIPES[job.cell](job.cell, job.corner)
    try:
        return job, getattr(cell, job.task)(*job.args)
    except SimulationError as error:
        raise CharacteriseError(str(error)) from None


def characterise(names, corners, workers=None, log=print):
    # every run of every cell and corner, spread over a pool of one process a core
    jobs = []
    for name in names:
        for corner in corners:
            cell = RECIPES[name](name, corner)
            if cell.folder("").exists():
                shutil.rmtree(cell.folder(""))
            jobs += cell.jobs()
    results = {}
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        for job, value in pool.map(run_job, jobs):
            results[(job.cell, job.corner, job.task, job.args)] = value
    data = {}
    runs = 0
    for name in names:
        for corner in corners:
            cell = RECIPES[name](name, corner)
            mine = {key[2:]: value for key, value in results.items() if key[:2] == (name, corner)}
            data[(name, corner)] = cell.assemble(mine)
            # every run has a folder of its own
            count = len(list(cell.folder("").glob("*/ngspice.out")))
            data[(name, corner)]["runs"] = count
            runs += count
            log(f"{name} at {corner}: {count} ngspice runs")
    return data, runs


class Gate(Cell):
    # a static gate, its output from its inputs; each input's arc is taken with the others at the level
    # that lets it through
    loads = [0.001, 0.003, 0.006, 0.012, 0.024]
    inputs = ["A"]
    output = "Y"
    function = "!A"
    kind = "gate"
    inverting = True
    passing = 1

    def jobs(self):
        jobs = [Job(self.name, self.corner.name, "table", (pin, i)) for pin in self.inputs for i in range(len(SLEWS))]
        return jobs + [Job(self.name, self.corner.name, task) for task in ("capacitance", "leakage")]

    def instance(self, index, output, nodes):
        return f"X{index} {output} {' '.join(nodes[pin] for pin in self.inputs)} vdd{index} 0 {self.name}\n"

    def side_nodes(self, pin, node):
        return {other: (node if other == pin else "side") for other in self.inputs}

    def table(self, pin, index):
        slew = SLEWS[index]
        rise_at, fall_at, stop = 0.2 * NS, 1.2 * NS, 2.2 * NS
        vdd = self.vdd
        body = waveform("A", "a", 0, [(rise_at, slew), (fall_at, slew)], vdd)
        body += f"VSIDE side 0 {self.passing * vdd}\n"
        commands = [tran(stop, TABLE_STEP)]
        results = []
        # an inverting output falls after the input rises, a following one rises
        first, second = ("fall", "rise") if self.inverting else ("rise", "fall")
        for j, load in enumerate(self.loads):
            body += f"VDD{j} vdd{j} 0 {{vdd}}\n" + self.instance(j, f"y{j}", self.side_nodes(pin, "a")) + f"C{j} y{j} 0 {load}p\n"
            commands += [
                f"meas tran d{first[0]}{j} trig v(a) val={vdd / 2} rise=1 targ v(y{j}) val={vdd / 2} {first}=1",
                f"meas tran d{second[0]}{j} trig v(a) val={vdd / 2} fall=1 targ v(y{j}) val={vdd / 2} {second}=1",
                f"meas tran tf{j} trig v(y{j}) val={0.8 * vdd} fall=1 targ v(y{j}) val={0.2 * vdd} fall=1",
                f"meas tran tr{j} trig v(y{j}) val={0.2 * vdd} rise=1 targ v(y{j}) val={0.8 * vdd} rise=1",
                f"meas tran leak{j} avg i(vdd{j}) from={rise_at - 0.1 * NS} to={rise_at}",
                f"meas tran q{first[0]}{j} integ i(vdd{j}) from={rise_at} to={fall_at}",
                f"meas tran q{second[0]}{j} integ i(vdd{j}) from={fall_at} to={stop}",
            ]
            results += [f"{k}{j}" for k in ("dr", "df", "tr", "tf", "leak", "qr", "qf")]
        values = self.simulate(f"table_{pin}_{index}", body, commands, results)
        rows = {key: [] for key in ("delay_rise", "delay_fall", "transition_rise", "transition_fall",
                                    "energy_rise", "energy_fall")}
        for j, load in enumerate(self.loads):
            # both windows last 1 ns; the supply charges the load where the output rises
            leak = -values[f"leak{j}"]
            rise_charge = -values[f"qr{j}"] - leak * (stop - fall_at)
            fall_charge = -values[f"qf{j}"] - leak * (fall_at - rise_at)
            rows["delay_rise"].append(values[f"dr{j}"] / NS)
            rows["delay_fall"].append(values[f"df{j}"] / NS)
            rows["transition_rise"].append(values[f"tr{j}"] / NS)
            rows["transition_fall"].append(values[f"tf{j}"] / NS)
            rows["energy_rise"].append((rise_charge * vdd - load * PF * vdd ** 2) / PF)
            rows["energy_fall"].append(fall_charge * vdd / PF)
        return rows

    def capacitance(self):
        slew, rise_at, fall_at, stop = 0.04, 0.2 * NS, 1.2 * NS, 2.2 * NS
        body = waveform("SRC", "src", 0, [(rise_at, slew), (fall_at, slew)], self.vdd)
        body += f"VSIDE side 0 {self.passing * self.vdd}\n"
        commands = [tran(stop)]
        results = []
        for j, pin in enumerate(self.inputs):
            body += f"VSENSE{j} src in{j} 0\nVDD{j} vdd{j} 0 {{vdd}}\n" + self.instance(j, f"y{j}", self.side_nodes(pin, f"in{j}"))
            commands += [f"meas tran qrise{j} integ i(vsense{j}) from={rise_at} to={fall_at}",
                         f"meas tran qfall{j} integ i(vsense{j}) from={fall_at} to={stop}"]
            results += [f"qrise{j}", f"qfall{j}"]
        values = self.simulate("capacitance", body, commands, results)
        return {pin: {"rise": abs(values[f"qrise{j}"]) / self.vdd / PF, "fall": abs(values[f"qfall{j}"]) / self.vdd / PF}
                for j, pin in enumerate(self.inputs)}

    def leakage(self):
        # the DC operating point in every input state
        states = [[(k >> b) & 1 for b in range(len(self.inputs))] for k in range(2 ** len(self.inputs))]
        body, commands = "", ["op"]
        for j, levels in enumerate(states):
            nodes = {}
            for pin, level in zip(self.inputs, levels):
                body += f"V{pin}{j} {pin.lower()}{j} 0 {level * self.vdd}\n"
                nodes[pin] = f"{pin.lower()}{j}"
            body += f"VDD{j} vdd{j} 0 {{vdd}}\n" + self.instance(j, f"y{j}", nodes)
            commands.append(f"let i{j} = i(vdd{j})")
        values = self.simulate("leakage", body, commands, [f"i{j}" for j in range(len(states))])
        return [{"when": "&".join(pin if level else f"!{pin}" for pin, level in zip(self.inputs, levels)),
                 "value": -values[f"i{j}"] * self.vdd * 1e12} for j, levels in enumerate(states)]

    def assemble(self, results):
        arcs = []
        for pin in self.inputs:
            tables = [results[("table", (pin, i))] for i in range(len(SLEWS))]
            arc = {key: [row[key] for row in tables] for key in tables[0]}
            arcs.append(dict(arc, related=pin, type="combinational",
                             sense="negative_unate" if self.inverting else "positive_unate"))
        return {
            "kind": self.kind, "slews": SLEWS, "loads": self.loads,
            "inputs": results[("capacitance", ())],
            "outputs": {self.output: {"function": self.function, "arcs": arcs}},
            "leakage": results[("leakage", ())],
        }


class Buffer(Gate):
    # one input, one output that follows it: X = A
    loads = [0.002, 0.006, 0.012, 0.024, 0.048]
    output = "X"
    function = "A"
    kind = "buffer"
    inverting = False


class Nand2(Gate):
    inputs = ["A", "B"]
    function = "!(A&B)"
    passing = 1


class Nor2(Gate):
    inputs = ["A", "B"]
    function = "!(A|B)"
    passing = 0


class Tie(Cell):
    # HI and LO, each driven through a device whose gate the other holds
    loads = [0.001, 0.003, 0.006, 0.012, 0.024]

    def jobs(self):
        return [Job(self.name, self.corner.name, "leakage")]

    def leakage(self):
        body = "VDD0 vdd0 0 {vdd}\nX0 hi lo vdd0 0 " + self.name + "\n"
        values = self.simulate("leakage", body, ["op", "let i0 = i(vdd0)", "let hi = v(hi)", "let lo = v(lo)"],
                               ["i0", "hi", "lo"])
        if values["hi"] < (1 - LEVEL) * self.vdd or values["lo"] > LEVEL * self.vdd:
            raise SimulationError(f"{self.name}: HI at {values['hi']:.3f} V and LO at {values['lo']:.3f} V")
        return [{"when": "1", "value": -values["i0"] * self.vdd * 1e12}]

    def assemble(self, results):
        leakage = results[("leakage", ())]
        return {
            "kind": "tie", "slews": SLEWS, "loads": self.loads, "inputs": {},
            "outputs": {"HI": {"function": "1", "arcs": []}, "LO": {"function": "0", "arcs": []}},
            "leakage": [{"when": "", "value": leakage[0]["value"]}],
        }


class TspcFlop(Cell):
    # rising-edge D flip-flop with outputs Q and QN; its dynamic nodes set a maximum CK transition
    loads = [0.001, 0.003, 0.006, 0.012, 0.024]
    period = 2 * NS
    slew_range = (0.02, 5.0)
    window_range = (0.4, -0.3)
    pulse_range = (0.3, 0.005)
    pulse_slew = 0.05
    pulse_period = 1 * NS
    # the maximum CK transition is searched at the period of 20 MHz, the lowest working frequency that the
    # specification allows: the longer CK stays high, the more its dynamic nodes leak before a slow fall
    transition_period = 50 * NS
    # the search's largest time step is the full CK ramp over this count, and ngspice shortens it where the
    # outputs move; with 200 every maximum CK transition came out the same
    transition_steps = 50
    # constraints and pulse widths are taken with 50 ps edges on CK and D, at a 1 ps largest step
    data_slew = 0.05
    clock_slew = 0.05
    search_step = TABLE_STEP

    def jobs(self):
        job = lambda task, *args: Job(self.name, self.corner.name, task, args)
        jobs = [job("table", i) for i in range(len(SLEWS))]
        jobs += [job("max_transition"), job("capacitance"), job("leakage")]
        jobs += [job("constraint", kind, data) for kind in ("setup", "hold") for data in ("rise", "fall")]
        jobs += [job("pulse_width", level) for level in ("high", "low")]
        return jobs

    def instance(self, index, q, qn, ck, d):
        return f"X{index} {q} {qn} {ck} {d} vdd{index} 0 {self.name}\nVDD{index} vdd{index} 0 {{vdd}}\n"

    def clock(self, node, starts, slew):
        # rising edges at starts, each held high for half a period
        edges = []
        for t in starts:
            edges += [(t, slew), (t + self.period / 2, slew)]
        return waveform(node.upper(), node, 0, edges, self.vdd)

    def sequence(self, slew, count=3):
        # CK rises at these times; D changes in the middle of each low phase, so that the edges capture 0, 1, 0
        first = 0.2 * NS
        starts = [first + k * self.period for k in range(count)]
        data = [(t + 0.75 * self.period, self.data_slew) for t in starts[:count - 1]]
        return starts, data

    def crossing(self, t, slew):
        return t + full_swing(slew) / 2

    def table(self, index):
        slew = SLEWS[index]
        vdd = self.vdd
        starts, data = self.sequence(slew)
        body = self.clock("ck", starts, slew) + waveform("D", "d", 0, data, vdd)
        stop = starts[-1] + self.period
        commands = [tran(stop, TABLE_STEP)]
        results = []
        half = self.period / 2
        # two more copies with D held high and low: each keeps the state that one capturing edge leaves,
        # so the same clock with no output event gives the baseline of that edge, whatever the load
        body += "VDHIGH dhigh 0 {vdd}\nVDLOW dlow 0 0\n"
        baselines = {2: ("high", "dhigh"), 3: ("low", "dlow")}
        for level, node in baselines.values():
            body += self.instance(level, f"q{level}", f"qn{level}", "ck", node)
        for j, load in enumerate(self.loads):
            body += self.instance(j, f"q{j}", f"qn{j}", "ck", "d") + f"CQ{j} q{j} 0 {load}p\nCQN{j} qn{j} 0 {load}p\n"
            for out, first, second in ((f"q{j}", "rise", "fall"), (f"qn{j}", "fall", "rise")):
                for edge_number, direction in ((2, first), (3, second)):
                    tag = f"{out}_{direction}"
                    low, high = (0.2 * vdd, 0.8 * vdd) if direction == "rise" else (0.8 * vdd, 0.2 * vdd)
                    after = starts[edge_number - 1]
                    commands += [
                        f"meas tran d_{tag} trig v(ck) val={vdd / 2} rise={edge_number} "
                        f"targ v({out}) val={vdd / 2} {direction}=1 td={after}",
                        f"meas tran t_{tag} trig v({out}) val={low} {direction}=1 td={after} "
                        f"targ v({out}) val={high} {direction}=1 td={after}",
                    ]
                    results += [f"d_{tag}", f"t_{tag}"]
            for edge_number in baselines:
                t = starts[edge_number - 1]
                commands.append(f"meas tran q{edge_number}_{j} integ i(vdd{j}) from={t} to={t + half}")
                results.append(f"q{edge_number}_{j}")
        for edge_number, (level, _) in baselines.items():
            t = starts[edge_number - 1]
            commands.append(f"meas tran b{edge_number} integ i(vdd{level}) from={t} to={t + half}")
            results.append(f"b{edge_number}")
        values = self.simulate(f"table_{index}", body, commands, results)
        rows = {}
        for j, load in enumerate(self.loads):
            for out in ("q", "qn"):
                for direction in ("rise", "fall"):
                    rows.setdefault(f"{out}_delay_{direction}", []).append(values[f"d_{out}{j}_{direction}"] / NS)
                    rows.setdefault(f"{out}_transition_{direction}", []).append(values[f"t_{out}{j}_{direction}"] / NS)
            # the event's charge beyond that of the same edge with no output event; the Q-rise event charges
            # the Q load, and the Q-fall event the QN load
            rise_charge = -values[f"q2_{j}"] + values["b2"]
            fall_charge = -values[f"q3_{j}"] + values["b3"]
            rows.setdefault("q_energy_rise", []).append((rise_charge * vdd - load * PF * vdd ** 2) / PF)
            rows.setdefault("q_energy_fall", []).append((fall_charge * vdd - load * PF * vdd ** 2) / PF)
        return rows

    def captures(self, slew, data_phase, tag="check"):
        # five edges capture 0, 0, 1, 1, 0 with this CK slew, and D changes in the middle of the low or the
        # high phase before each change. Two copies, one with the tables' smallest load on Q and QN and one
        # with their middle load. A slow fall can let a precharging stage take the level that D brought
        # while CK was high, so Q and QN are sampled after every fall; a slow rise can open two clocked
        # stages at once, so through each capture that keeps Q both are read from the start of its rise to
        # the start of the next
        vdd = self.vdd
        swing = full_swing(slew)
        period = self.transition_period
        bits = KEEP_SEQUENCE
        starts = [0.2 * NS + k * period for k in range(len(bits))]
        middle = 0.75 * period if data_phase == "low" else 0.25 * period + swing / 2
        data = [(starts[k - 1] + middle, self.data_slew) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
        edges = []
        for t in starts:
            edges += [(t, slew), (t + period / 2, slew)]
        body = waveform("CK", "ck", 0, edges, vdd) + waveform("D", "d", 0, data, vdd)
        stop = starts[-1] + period
        commands = [tran(stop, max(self.search_step, swing / self.transition_steps))]
        names = []
        loads = (self.loads[0], self.loads[2])
        for j, load in enumerate(loads):
            body += self.instance(j, f"q{j}", f"qn{j}", "ck", "d") + f"CQ{j} q{j} 0 {load}p\nCQN{j} qn{j} 0 {load}p\n"
            for k, t in enumerate(starts):
                sample = t + period / 2 + swing + 0.3 * NS
                commands += [f"meas tran q{j}_{k} find v(q{j}) at={sample}",
                             f"meas tran qn{j}_{k} find v(qn{j}) at={sample}"]
                names += [f"q{j}_{k}", f"qn{j}_{k}"]
                if k and bits[k] == bits[k - 1]:
                    end = starts[k + 1] if k + 1 < len(starts) else stop
                    for out in (f"q{j}", f"qn{j}"):
                        commands += [f"meas tran {out}_{k}_max max v({out}) from={t} to={end}",
                                     f"meas tran {out}_{k}_min min v({out}) from={t} to={end}"]
                        names += [f"{out}_{k}_max", f"{out}_{k}_min"]
        values = self.simulate(tag, body, commands, names)
        return captures_hold(values, bits, len(loads), vdd)

    def max_transition(self):
        # the slowest CK edge whose captures hold, as captures() judges them, with D moving in either phase;
        # where the slowest edge tried passes, that edge is the figure
        count = iter(range(100))

        def passes(slew):
            # the run with D moving in CK high goes first, and all() stops at the first failure
            return all(self.captures(slew, phase, tag=f"max_transition_{phase}_{next(count)}") for phase in ("high", "low"))

        return slowest_passing(passes, *self.slew_range, where=f"{self.name} CK maximum transition")

    def single_edge(self, data_edges, start_q, tag):
        # one capturing CK edge at t_edge after the state start_q is set; returns the CK to Q delay or None
        vdd = self.vdd
        first = 0.2 * NS
        t_edge = first + self.period
        clock = self.clock("ck", [first, t_edge], self.clock_slew)
        body = clock + self.data_source(start_q, data_edges)
        body += self.instance(0, "q", "qn", "ck", "d") + f"CQ q 0 {self.loads[2]}p\nCQN qn 0 {self.loads[2]}p\n"
        stop = t_edge + self.period
        commands = [tran(stop, self.search_step), "set wr_singlescale", "wrdata wave.txt v(ck) v(q)"]
        self.simulate(tag, body, commands, [])
        times, clock, output = read_columns(self.folder(tag) / "wave.txt", 2)
        margin = LEVEL * vdd
        level = lambda t: output[min(range(len(times)), key=lambda k: abs(times[k] - t))]
        wanted_end, wanted_mid = (0, vdd) if start_q else (vdd, 0)
        if abs(level(stop - 0.05 * NS) - wanted_end) > margin or abs(level(t_edge - 0.05 * NS) - wanted_mid) > margin:
            return None
        edge = [t for t in crossings(times, clock, vdd / 2, +1) if t > t_edge - 0.05 * NS][0]
        change = [t for t in crossings(times, output, vdd / 2, -1 if start_q else +1) if t > edge]
        return change[0] - edge if change else None

    def data_source(self, start_q, edges):
        # D at the level that sets Q = start_q at the first edge, then the given (time, slew) changes
        return waveform("D", "d", 1 if start_q else 0, edges, self.vdd)

    def constraint(self, kind, data):
        # setup: D reaches its new level t before the CK edge; hold: D leaves the captured level t after it
        first = 0.2 * NS
        t_edge = self.crossing(first + self.period, self.clock_slew)
        half_data = full_swing(self.data_slew) / 2
        counter = iter(range(100))
        if kind == "setup":
            start_q = 0 if data == "rise" else 1

            def edges(t):
                return [(first + self.period / 2 + 0.1 * NS, self.data_slew)] if t is None else \
                    [(t_edge - t * NS - half_data, self.data_slew)]
        else:
            # the captured level is the opposite of the late change, so Q changes at the edge
            start_q = 0 if data == "fall" else 1

            def edges(t):
                settle = first + self.period / 2 + 0.1 * NS
                return [(settle, self.data_slew)] + ([] if t is None else [(t_edge + t * NS - half_data, self.data_slew)])
        reference = self.single_edge(edges(None), start_q, f"{kind}_{data}_reference")
        if reference is None:
            raise SimulationError(f"{self.name}: the {kind} reference run for D {data} did not capture")

        def passes(t):
            delay = self.single_edge(edges(t), start_q, f"{kind}_{data}_{next(counter)}")
            return delay is not None and delay <= PUSH_OUT * reference

        good_end, bad_end = self.window_range
        return bisect(passes, good_end, bad_end, STEPS, where=f"{self.name} {kind} of D {data}")

    def pulse_delays(self, level, width, tag):
        # CK at the pulse period with its high phase after each edge, or its low phase before it, cut to
        # width ns at 50 %; D changes in the middle of the other phase, so the edges at starts[1] and
        # starts[2] capture 1 and 0. Gives the CK to Q delay of those two captures, None for one whose Q and
        # QN are not at their rails when CK next rises
        vdd = self.vdd
        period, slew = self.pulse_period, self.pulse_slew
        swing = full_swing(slew)
        starts = [0.2 * NS + k * period for k in range(4)]
        edges = []
        if level == "high":
            for t in starts[:3]:
                edges += [(t, slew), (t + width * NS, slew)]
            data = [(t + (width * NS + period) / 2, self.data_slew) for t in starts[:2]]
        else:
            edges.append((starts[0], slew))
            for t in starts[1:3]:
                edges += [(t - width * NS, slew), (t, slew)]
            edges.append((starts[3] - width * NS, slew))
            data = [(t + (period - width * NS) / 2, self.data_slew) for t in starts[:2]]
        edges.append((starts[3], slew))
        body = waveform("CK", "ck", 0, edges, vdd) + waveform("D", "d", 0, data, vdd)
        body += self.instance(0, "q", "qn", "ck", "d") + f"CQ q 0 {self.loads[2]}p\nCQN qn 0 {self.loads[2]}p\n"
        commands = [tran(starts[3] + swing, self.search_step), "set wr_singlescale", "wrdata wave.txt v(ck) v(q) v(qn)"]
        self.simulate(tag, body, commands, [])
        times, clock, output, inverse = read_columns(self.folder(tag) / "wave.txt", 3)
        margin = LEVEL * vdd
        rising = crossings(times, clock, vdd / 2, +1)
        delays = []
        for k, q in ((1, 1), (2, 0)):
            # a pulse narrower than its edges never takes CK across 50 %
            edge = [t for t in rising if starts[k] < t < starts[k] + swing]
            if not edge:
                delays.append(None)
                continue
            edge, limit = edge[0], starts[k + 1]
            at_limit = min(range(len(times)), key=lambda i: abs(times[i] - limit))
            change = [t for t in crossings(times, output, vdd / 2, +1 if q else -1) if edge < t < limit]
            settled = abs(output[at_limit] - q * vdd) < margin and abs(inverse[at_limit] - (1 - q) * vdd) < margin
            delays.append(change[0] - edge if change and settled else None)
        return delays

    def pulse_width(self, level):
        # the narrowest phase with which both captures keep CK to Q within the push-out of the setups and
        # holds, against the same captures at 50 % duty
        counter = iter(range(100))
        reference = self.pulse_delays(level, self.pulse_period / NS / 2, f"pulse_{level}_reference")
        if None in reference:
            raise SimulationError(f"{self.name}: the CK {level} pulse reference run did not capture")

        def passes(width):
            delays = self.pulse_delays(level, width, f"pulse_{level}_{next(counter)}")
            return all(d is not None and d <= PUSH_OUT * r for d, r in zip(delays, reference))

        good, bad = self.pulse_range
        found = bisect(passes, good, bad, STEPS, scale="log", where=f"{self.name} CK {level} pulse width")
        return found * PULSE_MARGIN

    def capacitance(self):
        # CK toggles with D equal to the stored level, and D toggles while CK is low; each pin through a
        # sense source, each copy on its own supply
        vdd = self.vdd
        rise_at, fall_at, stop = 1.2 * NS, 2.2 * NS, 3.2 * NS
        slew = self.clock_slew
        body = waveform("SCK", "sck", 0, [(0.2 * NS, slew), (0.7 * NS, slew), (rise_at, slew), (fall_at, slew)], vdd)
        body += "VSENSECK sck ck0 0\nVD0 d0 0 0\n" + self.instance(0, "q0", "qn0", "ck0", "d0")
        body += waveform("SD", "sd", 0, [(rise_at, self.data_slew), (fall_at, self.data_slew)], vdd)
        body += "VSENSED sd d1 0\nVCK1 ck1 0 0\n" + self.instance(1, "q1", "qn1", "ck1", "d1")
        commands = [tran(stop)]
        names = []
        for pin, sense, supply in (("ck", "vsenseck", "vdd0"), ("d", "vsensed", "vdd1")):
            commands += [f"meas tran {pin}_endrise avg i({supply}) from={fall_at - 0.1 * NS} to={fall_at}",
                         f"meas tran {pin}_endfall avg i({supply}) from={stop - 0.1 * NS} to={stop}",
                         f"meas tran {pin}_crise integ i({sense}) from={rise_at} to={fall_at}",
                         f"meas tran {pin}_cfall integ i({sense}) from={fall_at} to={stop}",
                         f"meas tran {pin}_erise integ i({supply}) from={rise_at} to={fall_at}",
                         f"meas tran {pin}_efall integ i({supply}) from={fall_at} to={stop}"]
            names += [f"{pin}_{k}" for k in ("endrise", "endfall", "crise", "cfall", "erise", "efall")]
        values = self.simulate("capacitance", body, commands, names)
        pins = {}
        for pin, name in (("ck", "CK"), ("d", "D")):
            pins[name] = {
                "rise": abs(values[f"{pin}_crise"]) / vdd / PF,
                "fall": abs(values[f"{pin}_cfall"]) / vdd / PF,
                "energy_rise": (-values[f"{pin}_erise"] + values[f"{pin}_endrise"] * (fall_at - rise_at)) * vdd / PF,
                "energy_fall": (-values[f"{pin}_efall"] + values[f"{pin}_endfall"] * (stop - fall_at)) * vdd / PF,
            }
        return pins

    def leakage(self):
        # the DC operating point with CK and D at the state's levels, as a static cell is judged; where that
        # point settles in the other stored state, a transient that captures Q first and rests 2 ns stands in
        vdd = self.vdd
        states = [(ck, d, q) for q in (0, 1) for ck in (0, 1) for d in (0, 1)]
        body = ""
        commands = ["op"]
        results = []
        for j, (ck, d, q) in enumerate(states):
            body += f"VCK{j} ck{j} 0 {ck * vdd}\nVD{j} d{j} 0 {d * vdd}\n"
            body += self.instance(j, f"q{j}", f"qn{j}", f"ck{j}", f"d{j}")
            commands += [f"let i{j} = i(vdd{j})", f"let q{j} = v(q{j})"]
            results += [f"i{j}", f"q{j}"]
        static = self.simulate("leakage_op", body, commands, results)

        body = ""
        commands = [tran(6 * NS, 1e-12)]
        for j, (ck, d, q) in enumerate(states):
            # D = q through the edge at 0.5 ns (and at 3 ns when CK rests high), then D moves to its level
            clock_edges = [(0.5 * NS, 0.04), (1.5 * NS, 0.04)] + ([(3.0 * NS, 0.04)] if ck else [])
            data_edges = [(4.0 * NS, 0.04)] if d != q else []
            body += waveform(f"CK{j}", f"ck{j}", 0, clock_edges, vdd)
            body += waveform(f"D{j}", f"d{j}", q, data_edges, vdd)
            body += self.instance(j, f"q{j}", f"qn{j}", f"ck{j}", f"d{j}")
            commands.append(f"meas tran i{j} avg i(vdd{j}) from={5.0 * NS} to={6.0 * NS}")
        dynamic = self.simulate("leakage_tran", body, commands, [f"i{j}" for j in range(len(states))])

        result = []
        for j, (ck, d, q) in enumerate(states):
            when = "&".join([("CK" if ck else "!CK"), ("D" if d else "!D"), ("Q" if q else "!Q"), ("!QN" if q else "QN")])
            held = abs(static[f"q{j}"] - q * vdd) < LEVEL * vdd
            current = static[f"i{j}"] if held else dynamic[f"i{j}"]
            result.append({"when": when, "value": -current * vdd * 1e12, "source": "op" if held else "tran"})
        return result

    def assemble(self, results):
        rows, max_transition = self.clocked_tables(results)
        pins = results[("capacitance", ())]
        constraints = {(kind, data): results[("constraint", (kind, data))]
                       for kind in ("setup", "hold") for data in ("rise", "fall")}

        def arc(prefix, sense):
            return {"related": "CK", "type": "rising_edge", "sense": sense,
                    "delay_rise": rows[f"{prefix}_delay_rise"], "delay_fall": rows[f"{prefix}_delay_fall"],
                    "transition_rise": rows[f"{prefix}_transition_rise"],
                    "transition_fall": rows[f"{prefix}_transition_fall"]}

        q_arc = arc("q", "non_unate")
        q_arc.update(energy_rise=rows["q_energy_rise"], energy_fall=rows["q_energy_fall"])
        return {
            "kind": "flop", "slews": SLEWS, "loads": self.loads,
            "inputs": {"CK": dict(pins["CK"], clock=True, max_transition=max_transition,
                                  pulse_high=results[("pulse_width", ("high",))],
                                  pulse_low=results[("pulse_width", ("low",))]),
                       "D": dict(pins["D"], setup_rise=constraints[("setup", "rise")],
                                 setup_fall=constraints[("setup", "fall")],
                                 hold_rise=constraints[("hold", "rise")], hold_fall=constraints[("hold", "fall")])},
            "outputs": {"Q": {"function": "IQ", "arcs": [q_arc]}, "QN": {"function": "IQN", "arcs": [arc("qn", "non_unate")]}},
            "ff": {"clocked_on": "CK", "next_state": "D"},
            "leakage": results[("leakage", ())],
        }


def divider_next(q1, q2, mode, header=False):
    # the state machine of both divide-by-2/3 cells; mode is DC or MC (1 divides by 2)
    return (q2 | mode) if header else q2, int(not q2 and (not q1 or mode))


def divider_outputs(state, modes, header=False):
    # Q after each edge, from (Q1, Q2), with the mode in force at each edge
    q1, q2 = state
    outputs = []
    for mode in modes:
        q1, q2 = divider_next(q1, q2, mode, header)
        outputs.append(q2)
    return outputs


class Divider(Cell):
    # a divide-by-2/3 cell, ports Q CK and the mode pin; it has no reset, so every run sets its stored
    # state by .ic on the nets that hold it while CK is low (C1 = !Q1, C2 = !Q2, and Q)
    loads = [0.001, 0.003, 0.006, 0.012, 0.024]
    period = 2 * NS
    # CK stays high for 2 ns in the tables, so that the slow fall of Q at the largest load ends before CK
    # falls; at slow_1p08V_125C a 1 ns high phase cut that edge short and its transition by 16 %
    table_high = 2 * NS
    table_low = 1 * NS
    lead_period = 4 * NS
    constraint_step = TABLE_STEP
    mode_pin = "DC"
    header = False
    state_nets = {"c1": lambda q1, q2: 1 - q1, "c2": lambda q1, q2: 1 - q2, "q": lambda q1, q2: q2}
    window_range = (0.4, -0.3)
    slew_range = (0.02, 5.0)
    clock_slew = 0.05
    mode_slew = 0.05
    # the maximum CK transition is searched at 20 MHz, as the flip-flops' is: the longer CK stays high
    # after a slow rise, the further a stage that began to evaluate while its input still moved discharges
    edges = 6
    transition_period = 50 * NS
    transition_steps = 50
    transition_floor = 50e-12
    # the state before the first edge, 10, is the one in which the mode pin decides the next state;
    # power_up is the state that the start nets of the sign-off configuration give
    start = (1, 0)
    power_up = (0, 0)
    # the nets that a header leaves to leakage
    gated_nets = ()
    constraint_starts = ("steady",)
    supply_nets = ()
    leakage_rises = (6, 7, 8)
    leakage_rest = 25 * NS
    leakage_step = 100e-12

    def jobs(self):
        job = lambda task, *args: Job(self.name, self.corner.name, task, args)
        jobs = [job("table", i) for i in range(len(SLEWS))]
        jobs += [job("max_transition"), job("capacitance"), job("leakage")]
        jobs += [job("constraint", kind, data, start) for kind in ("setup", "hold") for data in ("rise", "fall")
                 for start in self.starts_of(kind)]
        return jobs

    def instance(self, index, q, ck, mode, state=None, gated=False):
        lines = f"X{index} {q} {ck} {mode} vdd{index} 0 {self.name}\nVDD{index} vdd{index} 0 {{vdd}}\n"
        if state is not None:
            # Q is a port, so its net is the instance's own output node
            nodes = {net: (q if net == "q" else f"x{index}.{net}") for net in self.state_nets}
            levels = " ".join(f"v({nodes[net]})={rule(*state) * self.vdd:g}" for net, rule in self.state_nets.items())
            if gated:
                levels += "".join(f" v(x{index}.{net})=0" for net in self.gated_nets)
            else:
                levels += "".join(f" v(x{index}.{net})={self.vdd:g}" for net in self.supply_nets)
            lines += f".ic {levels}\n"
        return lines

    def starts(self, count, period=None):
        period = period or self.period
        return [0.5 * period + k * period for k in range(count)]

    def follows(self, clock_edges, mode_start, mode_edges, modes, samples, tag, load=0.006, step=0.5e-12,
                start=None, gated=False):
        # from the start state, Q sampled after each edge must be the model's, with modes[k] at edge k
        vdd = self.vdd
        start = start or self.start
        body = waveform("CK", "ck", 0, clock_edges, vdd) + waveform("M", "m", mode_start, mode_edges, vdd)
        body += self.instance(0, "q", "ck", "m", start, gated) + f"CQ q 0 {load}p\n"
        commands = [tran(samples[-1] + 0.1 * NS, step), "set wr_singlescale", "wrdata wave.txt v(ck) v(q)"]
        commands += [f"meas tran q{k} find v(q) at={t}" for k, t in enumerate(samples)]
        values = self.simulate(tag, body, commands, [f"q{k}" for k in range(len(samples))])
        expected = divider_outputs(start, modes, self.header)
        if not all(abs(values[f"q{k}"] - level * vdd) <= LEVEL * vdd for k, level in enumerate(expected)):
            return False
        # where the model keeps Q, it must not move by half its swing
        times, clock, output = read_columns(self.folder(tag) / "wave.txt", 2)
        edges = crossings(times, clock, vdd / 2, +1)[:len(expected)]
        if len(edges) < len(expected):
            return False
        bounds = [0.0] + edges + [times[-1]]
        levels = [start[1]] + expected
        for k in range(len(levels)):
            stands = k == 0 or levels[k] == levels[k - 1]
            if not stands:
                continue
            # the interval that starts at edge k ends at the next edge
            inside = [v for t, v in zip(times, output) if bounds[k] < t < bounds[k + 1]]
            if any(abs(v - levels[k] * vdd) >= vdd / 2 for v in inside):
                return False
        return True

    def table(self, index):
        # both modes from the start state, with every load; each entry is the slower of the two modes
        slew = SLEWS[index]
        vdd = self.vdd
        # three edges hold a rise and a fall of Q in both modes from the start state
        width, count = self.table_high, 3
        period = width + self.table_low
        starts = self.starts(count, period)
        edges = []
        for t in starts:
            edges += [(t, slew), (t + width, slew)]
        body = waveform("CK", "ck", 0, edges, vdd)
        commands = [tran(starts[-1] + period, TABLE_STEP)]
        results, ends = [], []
        for mode in (0, 1):
            body += f"VM{mode} m{mode} 0 {mode * vdd}\n"
            outputs = divider_outputs(self.start, [mode] * count, self.header)
            rise = next(k for k in range(1, count) if outputs[k] and not outputs[k - 1])
            fall = next(k for k in range(1, count) if outputs[k - 1] and not outputs[k])
            for j, load in enumerate(self.loads):
                c = mode * len(self.loads) + j
                body += self.instance(c, f"q{c}", "ck", f"m{mode}", self.start) + f"CQ{c} q{c} 0 {load}p\n"
                for direction, k in (("rise", rise), ("fall", fall)):
                    tag = f"{direction}{c}"
                    low, high = (0.2 * vdd, 0.8 * vdd) if direction == "rise" else (0.8 * vdd, 0.2 * vdd)
                    commands += [
                        f"meas tran d{tag} trig v(ck) val={vdd / 2} rise={k + 1} "
                        f"targ v(q{c}) val={vdd / 2} {direction}=1 td={starts[k]}",
                        f"meas tran t{tag} trig v(q{c}) val={low} {direction}=1 td={starts[k]} "
                        f"targ v(q{c}) val={high} {direction}=1 td={starts[k]}",
                        f"meas tran e{tag} integ i(vdd{c}) from={starts[k]} to={starts[k] + width}",
                        f"meas tran s{tag} avg i(vdd{c}) from={starts[k] + width - 0.1 * NS} to={starts[k] + width}",
                        f"meas tran l{tag} find v(q{c}) at={starts[k] + width}",
                    ]
                    results += [f"d{tag}", f"t{tag}", f"e{tag}", f"s{tag}", f"l{tag}"]
                    ends.append((tag, vdd if direction == "rise" else 0.0, load, mode))
        values = self.simulate(f"table_{index}", body, commands, results)
        for tag, level, load, mode in ends:
            if abs(values[f"l{tag}"] - level) > LEVEL * vdd:
                raise SimulationError(f"{self.name} at {self.corner.name}: Q has not finished its edge when CK falls, "
                                      f"at {slew} ns, {load} pF, {self.mode_pin} = {mode}")
        rows = {key: [] for key in ("delay_rise", "delay_fall", "transition_rise", "transition_fall",
                                     "energy_rise", "energy_fall")}
        for j, load in enumerate(self.loads):
            for key in rows:
                figures = []
                for mode in (0, 1):
                    c = mode * len(self.loads) + j
                    direction = key.split("_")[1]
                    if key.startswith("energy"):
                        charge = -values[f"e{direction}{c}"] + values[f"s{direction}{c}"] * width
                        cv2 = load * PF * vdd ** 2 if direction == "rise" else 0
                        figures.append((charge * vdd - cv2) / PF)
                    else:
                        figures.append(values[f"{key[0]}{direction}{c}"] / NS)
                rows[key].append(worst(figures, where=f"{self.name} {key}"))
        return rows

    def starts_of(self, kind):
        # every setup also runs with the old level held only briefly before the judged edge
        return self.constraint_starts + (("pulse",) if kind == "setup" else ())

    def constraint(self, kind, data, start="steady"):
        # setup: the mode pin reaches its new level t before the judged edge; hold: it leaves its old level
        # t after it. The cell powers up in 00 and two lead-in edges take it to 10, where the mode decides
        # the next state; Q is judged over those edges and three more against the model, at the lightest
        # load. A start state set by .ic alone, or a heavier load, hides a runt pulse on Q that a hold
        # violation after the clocked lead-in gives.
        vdd = self.vdd
        lead = 2
        # the lead-in edges and the judged one come at the longer period, whose CK phases leave the
        # stacks' inner nodes longer to leak, and the two edges after it at the shorter one
        periods = [self.lead_period] * (lead + 1) + [self.period] * 2
        starts = [0.5 * self.period + sum(periods[:k]) for k in range(len(periods))]
        clock = []
        for t, period in zip(starts, periods):
            clock += [(t, self.clock_slew), (t + period / 2, self.clock_slew)]
        edge = starts[lead] + full_swing(self.clock_slew) / 2
        samples = [t + 0.45 * period for t, period in zip(starts, periods)]
        half_mode = full_swing(self.mode_slew) / 2
        before, after = (0, 1) if data == "rise" else (1, 0)
        counter = iter(range(100))
        lead_level = before
        gated = start == "gated"
        if start == "pulse":
            # the mode pin holds its new level through the lead-in and its old one only from the middle of
            # the low phase before the judged edge, so the stage it feeds has little time to settle there
            lead_level = after
            modes = [after] * (lead + 3)
            returned = edge - self.lead_period / 4

            def move(t):
                return [(returned - half_mode, self.mode_slew), (edge - t * NS - half_mode, self.mode_slew)]
        elif kind == "setup":
            modes = [before] * lead + [after] * 3

            def move(t):
                return [(edge - t * NS - half_mode, self.mode_slew)]
        else:
            modes = [before] * (lead + 1) + [after] * 2

            def move(t):
                return [(edge + t * NS - half_mode, self.mode_slew)]

        def passes(t):
            tag = f"{kind}_{data}_{start}_{next(counter)}"
            return self.follows(clock, lead_level, move(t), modes, samples, tag, load=self.loads[0],
                                step=self.constraint_step, start=self.power_up, gated=gated)

        good, bad = self.window_range
        return bisect(passes, good, bad, STEPS, where=f"{self.name} {kind} of the mode pin {data}")

    def cycles(self, slew, tag):
        # six CK edges from the start state, in each mode with the tables' smallest and largest load on Q
        vdd = self.vdd
        swing = full_swing(slew)
        period = self.transition_period
        rises = [0.2 * NS + k * period for k in range(self.edges)]
        falls = [t + period / 2 for t in rises]
        clock = [edge for pair in zip(rises, falls) for edge in ((pair[0], slew), (pair[1], slew))]
        body = waveform("CK", "ck", 0, clock, vdd)
        copies = [(mode, load) for mode in (0, 1) for load in (self.loads[0], self.loads[-1])]
        for mode in (0, 1):
            body += f"VM{mode} m{mode} 0 {mode * vdd}\n"
        for c, (mode, load) in enumerate(copies):
            body += self.instance(c, f"q{c}", "ck", f"m{mode}", self.start) + f"CQ{c} q{c} 0 {load}p\n"
        stop = rises[-1] + period
        outputs = " ".join(f"v(q{c})" for c in range(len(copies)))
        commands = [tran(stop, max(self.transition_floor, swing / self.transition_steps)), "set wr_singlescale",
                    f"wrdata wave.txt {outputs}"]
        self.simulate(tag, body, commands, [])
        times, *outputs = read_columns(self.folder(tag) / "wave.txt", len(copies))
        return all(q_follows(times, q, rises, falls, divider_outputs(self.start, [mode] * self.edges, self.header),
                             self.start[1], vdd, swing + 0.3 * NS) for q, (mode, _) in zip(outputs, copies))

    def max_transition(self):
        # the slowest CK edge with which every copy of cycles() follows the model; where the slowest edge
        # tried passes, that edge is the figure
        counter = iter(range(100))

        def passes(slew):
            return self.cycles(slew, f"max_transition_{next(counter)}")

        return slowest_passing(passes, *self.slew_range, where=f"{self.name} CK maximum transition")

    def capacitance(self):
        # CK toggles in divide-by-2 and the mode pin toggles with CK held low, each through a sense source
        vdd = self.vdd
        rise_at, fall_at, stop = 1.2 * NS, 2.2 * NS, 3.2 * NS
        body = waveform("SCK", "sck", 0, [(rise_at, self.clock_slew), (fall_at, self.clock_slew)], vdd)
        body += "VSENSECK sck ck0 0\nVM0 m0 0 {vdd}\n" + self.instance(0, "q0", "ck0", "m0", self.start)
        body += waveform("SM", "sm", 0, [(rise_at, self.mode_slew), (fall_at, self.mode_slew)], vdd)
        body += "VSENSEM sm m1 0\nVCK1 ck1 0 0\n" + self.instance(1, "q1", "ck1", "m1", self.start)
        commands = [tran(stop)]
        names = []
        for pin, sense in (("ck", "vsenseck"), ("m", "vsensem")):
            commands += [f"meas tran {pin}_crise integ i({sense}) from={rise_at} to={fall_at}",
                         f"meas tran {pin}_cfall integ i({sense}) from={fall_at} to={stop}"]
            names += [f"{pin}_crise", f"{pin}_cfall"]
        values = self.simulate("capacitance", body, commands, names)
        return {name: {"rise": abs(values[f"{pin}_crise"]) / vdd / PF, "fall": abs(values[f"{pin}_cfall"]) / vdd / PF}
                for pin, name in (("ck", "CK"), ("m", self.mode_pin))}

    def leakage(self):
        # each state that the clocked cell reaches: from the power-up state the clock runs at its period and
        # stops, high or after its next fall, after the rising edges of leakage_stops, and the current is
        # averaged over the last ns of a 25 ns rest. A DC operating point can settle with the ratioed stages
        # in a state that the clocked cell never holds, or with dynamic nodes at mid-rail, so it is not used.
        # Stops that leave CK, the mode pin and Q at the same levels are averaged, as Liberty has no name for
        # DFF1's state
        vdd = self.vdd
        body, commands, results, last = "", [], [], 0.0
        stops = self.leakage_stops()
        for j, (ck, mode, rises) in enumerate(stops):
            edges = []
            for k, t in enumerate(self.starts(rises)):
                edges.append((t, self.clock_slew))
                if k < rises - 1 or not ck:
                    edges.append((t + self.period / 2, self.clock_slew))
            end = edges[-1][0] + full_swing(self.clock_slew) + self.leakage_rest
            last = max(last, end)
            body += waveform(f"CK{j}", f"ck{j}", 0, edges, vdd) + f"VM{j} m{j} 0 {mode * vdd}\n"
            body += self.instance(j, f"q{j}", f"ck{j}", f"m{j}", self.power_up)
            commands += [f"meas tran i{j} avg i(vdd{j}) from={end - NS} to={end}",
                         f"meas tran q{j} find v(q{j}) at={end}"]
            results += [f"i{j}", f"q{j}"]
        commands.insert(0, tran(last + 0.1 * NS, self.leakage_step))
        values = self.simulate("leakage", body, commands, results)
        states = {}
        for j, (ck, mode, rises) in enumerate(stops):
            level = self.state_after(rises, mode)[1]
            q = values[f"q{j}"]
            if abs(q - level * vdd) > LEVEL * vdd:
                raise SimulationError(f"{self.name}: Q at {q:.3f} V after {rises} edges with {self.mode_pin} = {mode}, "
                                      f"where the model gives {level}")
            when = "&".join([("CK" if ck else "!CK"), (self.mode_pin if mode else "!" + self.mode_pin),
                             ("Q" if level else "!Q")])
            states.setdefault(when, []).append(-values[f"i{j}"] * vdd * 1e12)
        return [{"when": when, "value": sum(powers) / len(powers)} for when, powers in sorted(states.items())]

    def leakage_stops(self):
        # (CK, mode, rising edges) of each stop; divide-by-2 repeats its state every two edges
        return [(ck, mode, rises) for ck in (0, 1) for mode in (0, 1)
                for rises in (self.leakage_rises[:2] if mode else self.leakage_rises)]

    def state_after(self, rises, mode):
        q1, q2 = self.power_up
        for _ in range(rises):
            q1, q2 = divider_next(q1, q2, mode, self.header)
        return q1, q2

    def assemble(self, results):
        rows, max_transition = self.clocked_tables(results)
        pins = results[("capacitance", ())]
        arc = {"related": "CK", "type": "rising_edge", "sense": "non_unate",
               "delay_rise": rows["delay_rise"], "delay_fall": rows["delay_fall"],
               "transition_rise": rows["transition_rise"], "transition_fall": rows["transition_fall"],
               "energy_rise": rows["energy_rise"], "energy_fall": rows["energy_fall"]}
        mode = self.mode_pin
        # each constraint is the latest of its starts
        starts = {f"{kind}_{data}": {start: results[("constraint", (kind, data, start))] for start in self.starts_of(kind)}
                  for kind in ("setup", "hold") for data in ("rise", "fall")}
        constraints = {key: worst(list(values.values()), where=f"{self.name} {key}") for key, values in starts.items()}
        first = f"Q | {mode}" if self.header else "Q"
        return {
            "kind": "divider", "slews": SLEWS, "loads": self.loads,
            "inputs": {"CK": dict(pins["CK"], clock=True, max_transition=max_transition),
                       mode: dict(pins[mode], **constraints)},
            "outputs": {"Q": {"function": "IQ", "arcs": [arc]}},
            "ffs": [{"variables": "IQ1,IQ1N", "clocked_on": "CK", "next_state": first},
                    {"variables": "IQ,IQN", "clocked_on": "CK", "next_state": f"!IQ & (!IQ1 | {mode})"}],
            "constrained_by": "CK",
            "constraint_starts": starts,
            "leakage": results[("leakage", ())],
        }


class HeaderDivider(Divider):
    # the TSPC cell whose header cuts DFF1's first stage from VDD while MC = 1. Each constraint runs from
    # the virtual supply at VDD, as just after divide-by-3, and again from the gated nets at 0 V, as after
    # a long divide-by-2; without either .ic the operating point with MC = 1 already drains the virtual
    # supply to 0 V
    mode_pin = "MC"
    header = True
    state_nets = {"q1b": lambda q1, q2: 1 - q1, "z2": lambda q1, q2: 1 - q2, "q": lambda q1, q2: q2}
    gated_nets = ("vv", "n1", "x1")
    supply_nets = ("vv",)
    constraint_starts = ("steady", "gated")


RECIPES = {"yadek_inv_1": Gate, "yadek_nand2_1": Nand2, "yadek_nor2_1": Nor2, "yadek_tie_1": Tie, "yadek_buf_4": Buffer, "yadek_dfftspc_1": TspcFlop, "yadek_dffetspc_1": TspcFlop,
           "yadek_div23pt_1": Divider, "yadek_div23hd_1": HeaderDivider}


def interpolate(xs, ys, x):
    # linear between grid points, and along the end segments beyond them
    if len(xs) != len(ys) or len(xs) < 2:
        raise CharacteriseError("interpolation needs two or more points")
    k = 1
    while k < len(xs) - 1 and x > xs[k]:
        k += 1
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def clock_driver_check(driver, flop, fanout=4):
    # the driver's output transition into fanout CK pins, at its slowest input slew, against the
    # flip-flop's maximum CK transition
    ck = flop["inputs"]["CK"]
    load = fanout * max(ck["rise"], ck["fall"])
    arc = driver["outputs"]["X"]["arcs"][0]
    slowest = worst([worst([interpolate(driver["loads"], arc[key][-1], load)], where="transition")
                     for key in ("transition_rise", "transition_fall")], where="driver transitions")
    if slowest > ck["max_transition"]:
        raise CharacteriseError(f"the clock buffer's transition into {fanout} CK pins is {slowest:.4f} ns, past "
                                f"the flip-flop's maximum CK transition of {ck['max_transition']:.4f} ns")
    return load, slowest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yadek.characterise",
                                     description="characterise cells by ngspice on their extracted netlists")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--out", default=str(BUILD / "char" / "results.json"))
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in RECIPES]
    if unknown:
        print(f"error: no characterisation recipe for {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        data, runs = characterise(args.cells, args.corner or sorted(CORNERS), args.workers)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner in args.corner or sorted(CORNERS):
        if ("yadek_buf_4", corner) in data and ("yadek_dfftspc_1", corner) in data:
            try:
                load, slowest = clock_driver_check(data[("yadek_buf_4", corner)], data[("yadek_dfftspc_1", corner)])
            except CharacteriseError as error:
                print(f"error: at {corner}, {error}", file=sys.stderr)
                return 1
            print(f"yadek_buf_4 into four CK pins ({load * 1000:.2f} fF) at {corner}: {slowest * 1000:.1f} ps, "
                  f"inside the maximum CK transition")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({f"{n}/{c}": v for (n, c), v in data.items()}, indent=1))
    print(f"{runs} ngspice runs; results in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
