import argparse
import os
import sys
from pathlib import Path

from yadek import spice
from yadek.spice import SimulationError, bisect
from yadek.template import ROOT

GHZ = 1e9
LEVEL = 0.1
TOGGLE = {"low": 0.5 * GHZ, "high": 16 * GHZ, "steps": 8, "settle": 16, "judged": 16, "step": 5e-12}
LOWFREQ = {"list_mhz": [20, 10, 5, 2], "settle": 2, "judged": 4, "max_step": 5e-9}
# The largest step of the benches that sample levels or integrate charge. The toggle searches take 5 ps,
# which gave every limit of a 1 ps search but one, pass-transistor divide-by-2 at typ, one bisection step
# lower.
STEP = 2e-12
DRIVER = "yadek_buf_4"
LOAD = "yadek_dfftspc_1"


class BenchError(Exception):
    pass


def crossings(times, values, level, direction):
    # interpolated times at which values cross level, rising (+1) or falling (-1)
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if direction > 0 and v0 < level <= v1 or direction < 0 and v0 > level >= v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def divides(times, clock, output, vdd, settle, judged):
    # a divide-by-2: after settle clock edges, every judged interval between rising clock edges holds
    # exactly one output crossing, and the output swings within LEVEL of both rails
    edges = crossings(times, clock, vdd / 2, +1)
    if len(edges) < settle + judged + 1:
        return False
    start, stop = edges[settle], edges[settle + judged]
    window = [(t, v) for t, v in zip(times, output) if start <= t <= stop]
    if not window:
        return False
    levels = [v for _, v in window]
    if max(levels) < (1 - LEVEL) * vdd or min(levels) > LEVEL * vdd:
        return False
    changes = sorted(crossings(times, output, vdd / 2, +1) + crossings(times, output, vdd / 2, -1))
    for left, right in zip(edges[settle:settle + judged], edges[settle + 1:settle + judged + 1]):
        inside = [t for t in changes if left <= t < right]
        if len(inside) != 1:
            return False
    return True


def propagation(times, clock, output, vdd, settle):
    # CK to Q at 50 % for the first output rise and fall after settle clock edges, each from the
    # latest rising clock edge before it
    edges = crossings(times, clock, vdd / 2, +1)
    if len(edges) <= settle:
        raise SimulationError("the clock has too few edges to measure a delay")
    start = edges[settle]
    delays = {}
    for name, direction in (("tplh", +1), ("tphl", -1)):
        later = [t for t in crossings(times, output, vdd / 2, direction) if t > start]
        if not later:
            raise SimulationError(f"the output never crosses {vdd / 2:g} V {'up' if direction > 0 else 'down'}")
        delays[name] = later[0] - max(e for e in edges if e < later[0])
    return delays


def periods(times, clock, output, vdd):
    # the clock edges, and for each output rise the index of the latest clock edge before it
    edges = crossings(times, clock, vdd / 2, +1)
    rises = crossings(times, output, vdd / 2, +1)
    causes = []
    for t in rises:
        earlier = [k for k, e in enumerate(edges) if e < t]
        if earlier:
            causes.append(earlier[-1])
    return edges, causes


def divides_by(times, clock, output, vdd, settle, judged, ratio):
    # after settle clock edges and over judged more, the output rises once every ratio clock edges,
    # with no other rise, and swings within LEVEL of both rails
    edges, causes = periods(times, clock, output, vdd)
    if len(edges) < settle + judged + 1:
        return False
    start, stop = edges[settle], edges[settle + judged]
    window = [v for t, v in zip(times, output) if start <= t <= stop]
    if not window or max(window) < (1 - LEVEL) * vdd or min(window) > LEVEL * vdd:
        return False
    inside = [k for k in causes if settle <= k < settle + judged]
    if len(inside) < judged // ratio:
        return False
    return all(b - a == ratio for a, b in zip(inside, inside[1:]))


def settled_after(times, clock, output, vdd, ratio, periods_needed=3):
    # the clock edge from which every output period is ratio edges long to the end of the run, or None
    edges, causes = periods(times, clock, output, vdd)
    if len(causes) < periods_needed + 1:
        return None
    k = len(causes) - 1
    while k > 0 and causes[k] - causes[k - 1] == ratio:
        k -= 1
    if len(causes) - 1 - k < periods_needed:
        return None
    return causes[k]


def read_columns(path, count):
    # ngspice wrdata with a single time scale: time, then one value a vector
    rows = []
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise SimulationError(f"{path} was not written") from None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count + 1:
            raise SimulationError(f"{path}:{number}: {len(words)} columns, not {count + 1}")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: '{line.strip()}' is not numbers") from None
    if len(rows) < 2:
        raise SimulationError(f"{path} holds no waveform")
    return [list(column) for column in zip(*rows)]


class Setting:
    # what signoff passes to a command bench: the corner's header and the cell netlist
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; run the bench through signoff") from None
        except (FileNotFoundError, ValueError) as error:
            raise BenchError(f"the bench's setting cannot be read: {error}") from None
        self.cell = self.subckt_name(self.netlist)
        self.others = []
        for name in (DRIVER, LOAD):
            if name == self.cell:
                continue
            path = ROOT / "build" / "extracted" / f"{name}.spice"
            if not path.is_file():
                raise BenchError(f"{path} is missing; run `make extract` first")
            self.others.append(path)

    @staticmethod
    def subckt_name(path):
        for line in path.read_text().splitlines():
            if line.lower().startswith(".subckt"):
                return line.split()[1]
        raise BenchError(f"{path} holds no subcircuit")

    def include(self, name):
        # another central cell from signoff extract, for benches that cover more than their own cell
        if name == self.cell:
            return
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run `make extract` first")
        if path not in self.others:
            self.others.append(path)

    def deck(self, title, body, commands, results, netlist=None):
        lines = [f"* {title}", self.header, f".include {netlist or self.netlist}", *[f".include {p}" for p in self.others],
                 ".option chgtol=1e-18", "VDD vdd 0 {vdd}", body]
        return "\n".join(lines) + "\n" + spice.control(commands, results)

    def run(self, name, deck, results):
        return spice.run(self.folder / name, deck, results, f"{self.corner} {name}")


def clock_chain(frequency):
    # an ideal 20 ps clock through two clock buffers to ck
    period = 1 / frequency
    edge = min(20e-12, period / 10)
    return (f"VCLK clk 0 PULSE(0 {{vdd}} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e})\n"
            f"XB1 clkb clk vdd 0 {DRIVER}\nXB2 ck clkb vdd 0 {DRIVER}\n")


def flop_as_divider(cell):
    # the flip-flop with QN on D, loaded by the CK pin of a second one, also wired as a divider
    return f"VDUT vdut 0 {{vdd}}\nXDUT q qn ck qn vdut 0 {cell}\nXLOAD q2 qn2 q qn2 vdd 0 {cell}\n"


def divider(cell, mode):
    # a divide-by-2/3 cell in one mode, Q loaded by the CK pin of a yadek_dfftspc_1
    level = "{vdd}" if mode else "0"
    return f"VMODE m 0 {level}\nVDUT vdut 0 {{vdd}}\nXDUT q ck m vdut 0 {cell}\nXLOAD q2 qn2 q qn2 vdd 0 {LOAD}\n"


def toggle_run(setting, cell, frequency, tag, step=None):
    # one transient of the divider; returns whether it divides and its CK to Q delays
    step = step or TOGGLE["step"]
    period = 1 / frequency
    cycles = TOGGLE["settle"] + TOGGLE["judged"] + 1
    body = clock_chain(frequency) + flop_as_divider(cell)
    window = (TOGGLE["settle"] * period, (TOGGLE["settle"] + TOGGLE["judged"]) * period)
    commands = [f"tran {step:.3e} {cycles * period:.6e} 0 {step:.3e}", "set wr_singlescale",
                "wrdata wave.txt v(ck) v(q)", f"meas tran supply avg i(vdut) from={window[0]} to={window[1]}"]
    values = setting.run(tag, setting.deck(f"{cell} toggle at {frequency / GHZ:.4g} GHz", body, commands,
                                           ["supply"]), ["supply"])
    times, clock, output = read_columns(setting.folder / tag / "wave.txt", 2)
    ok = divides(times, clock, output, setting.vdd, TOGGLE["settle"], TOGGLE["judged"])
    if not ok:
        return ok, None
    delays = propagation(times, clock, output, setting.vdd, TOGGLE["settle"])
    # energy drawn by the cell in one input cycle, its output load included
    delays["energy"] = -values["supply"] * setting.vdd * period
    return ok, delays


def low_end_step(frequency):
    # the bracket's low end gives the delays of equation (1), so it keeps the finer step
    return STEP if frequency == TOGGLE["low"] else TOGGLE["step"]


def toggle(cell):
    setting = Setting()
    counter = iter(range(100))
    reference = {}

    def passes(frequency):
        ok, delays = toggle_run(setting, cell, frequency, f"toggle_{next(counter)}", step=low_end_step(frequency))
        if frequency == TOGGLE["low"] and delays:
            reference.update(delays)
        return ok

    fmax = bisect(passes, TOGGLE["low"], TOGGLE["high"], TOGGLE["steps"], scale="log",
                  where=f"{cell} toggle limit at {setting.corner}")
    # equation (1) from the delays of the run at the bracket's low end
    eq1 = 1 / (2 * max(reference["tplh"], reference["tphl"]))
    print(f"tplh_ps = {reference['tplh'] * 1e12:.2f}")
    print(f"tphl_ps = {reference['tphl'] * 1e12:.2f}")
    print(f"eq1_ghz = {eq1 / GHZ:.4f}")
    print(f"energy_fj = {reference['energy'] * 1e15:.3f}")
    print(f"fmax_ghz = {fmax / GHZ:.4f}")


DIVIDER = {"settle": 12, "judged": 18}
MODE_PIN = {"yadek_div23pt_1": "DC", "yadek_div23hd_1": "MC"}
HEADER_CELLS = ["yadek_div23hd_1"]


def divider_run(setting, cell, frequency, mode, tag, step=None):
    # one transient in one mode; returns whether it divides and its CK to Q delays
    step = step or TOGGLE["step"]
    ratio = 2 if mode else 3
    cycles = DIVIDER["settle"] + DIVIDER["judged"] + 1
    body = clock_chain(frequency) + divider(cell, mode)
    window = (DIVIDER["settle"] / frequency, (DIVIDER["settle"] + DIVIDER["judged"]) / frequency)
    commands = [f"tran {step:.3e} {cycles / frequency:.6e} 0 {step:.3e}", "set wr_singlescale",
                "wrdata wave.txt v(ck) v(q)", f"meas tran supply avg i(vdut) from={window[0]} to={window[1]}"]
    values = setting.run(tag, setting.deck(f"{cell} divide-by-{ratio} at {frequency / GHZ:.4g} GHz", body,
                                           commands, ["supply"]), ["supply"])
    times, clock, output = read_columns(setting.folder / tag / "wave.txt", 2)
    ok = divides_by(times, clock, output, setting.vdd, DIVIDER["settle"], DIVIDER["judged"], ratio)
    if not ok:
        return ok, None
    delays = propagation(times, clock, output, setting.vdd, DIVIDER["settle"])
    delays["energy"] = -values["supply"] * setting.vdd / frequency
    return ok, delays


SHARE = {"frequency": 2 * GHZ, "settle": 8, "judged": 32}
# the header cell's mode devices, by kind, gate, and the nets at their two ends
HEADER = ("sg13_lv_pmos", "mc", {"vv", "vdd"})
CLAMP = ("sg13_lv_nmos", "mc", {"x1", "vss"})


def sensed_netlist(netlist, cell, folder):
    # a copy of the extracted cell with a 0 V source in series with the header (VHEADER, current into the
    # virtual supply) and with the clamp (VCLAMP, current from X1 into the clamp)
    lines, inside, found = [], False, {"header": 0, "clamp": 0}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words and words[0].lower() == ".ends":
            if inside:
                lines += ["VHEADER vv_header vv 0", "VCLAMP x1 x1_clamp 0"]
            inside = False
        elif inside and words and words[0][0] in "Xx" and len(words) > 5:
            nets = [w.lower() for w in words[1:5]]
            for name, (model, gate, ends), inner, outer in (("header", HEADER, "vv", "vv_header"),
                                                            ("clamp", CLAMP, "x1", "x1_clamp")):
                if words[5] == model and nets[1] == gate and {nets[0], nets[2]} == ends:
                    position = 1 if nets[0] == inner else 3
                    words[position] = outer
                    found[name] += 1
                    line = " ".join(words)
        lines.append(line)
    missing = [name for name, count in found.items() if count == 0]
    if missing:
        raise BenchError(f"{netlist} holds no {' or '.join(missing)} of {cell} (a device on mc between "
                         f"{' and '.join(sorted(HEADER[2] if missing[0] == 'header' else CLAMP[2]))})")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sensed.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header_charges(setting, cell, frequency, mode, settle, judged, tag, initial=""):
    # charge through the header, through the clamp and from the cell's supply over the judged cycles,
    # and the virtual supply's voltage at the end; the netlist copy lies beside the run folder, which
    # spice.run empties
    netlist = sensed_netlist(setting.netlist, cell, setting.folder / f"{tag}_netlist")
    window = (settle / frequency, (settle + judged) / frequency)
    body = clock_chain(frequency) + divider(cell, mode) + initial
    commands = [f"tran {STEP:.0e} {window[1] + 1 / frequency:.6e} 0 {STEP:.0e}", "set wr_singlescale", "wrdata wave.txt v(ck) v(q)",
                f"meas tran header integ i(v.xdut.vheader) from={window[0]} to={window[1]}",
                f"meas tran clamp integ i(v.xdut.vclamp) from={window[0]} to={window[1]}",
                f"meas tran supply integ i(vdut) from={window[0]} to={window[1]}",
                f"meas tran vv find v(xdut.vv) at={window[1]}"]
    names = ["header", "clamp", "supply", "vv"]
    values = setting.run(tag, setting.deck(f"{cell} header and clamp charge at {frequency / GHZ:.4g} GHz", body,
                                           commands, names, netlist=netlist), names)
    times, clock, output = read_columns(setting.folder / tag / "wave.txt", 2)
    ratio = 2 if mode else 3
    if not divides_by(times, clock, output, setting.vdd, settle, judged, ratio):
        raise BenchError(f"{cell} does not divide by {ratio} at {frequency / GHZ:.4g} GHz in the charge run")
    return {"header": values["header"], "clamp": values["clamp"], "supply": -values["supply"], "vv": values["vv"]}


def header_share(setting, cell):
    # charge through the header and the clamp as a share of the cell's supply charge, in divide-by-2
    charges = header_charges(setting, cell, SHARE["frequency"], 1, SHARE["settle"], SHARE["judged"], "header_share")
    share = 100 * (abs(charges["header"]) + abs(charges["clamp"])) / charges["supply"]
    print(f"header_charge_fc = {charges['header'] * 1e15:.4f}")
    print(f"clamp_charge_fc = {charges['clamp'] * 1e15:.4f}")
    print(f"supply_charge_fc = {charges['supply'] * 1e15:.3f}")
    print(f"header_share_pct = {share:.4f}")


def clamp(cell):
    # divide-by-2 from the moment the header turns off with the virtual supply full: the charge through
    # the clamp after the settling cycles, and the virtual supply's voltage at the end
    setting = Setting()
    setting.include(LOAD)
    initial = f".ic v(xdut.vv)={setting.vdd:g}\n"
    charges = header_charges(setting, cell, SHARE["frequency"], 1, SHARE["settle"], SHARE["judged"], "clamp", initial)
    print(f"clamp_charge_fc = {charges['clamp'] * 1e15:.5f}")
    print(f"header_charge_fc = {charges['header'] * 1e15:.5f}")
    print(f"vv_end_v = {charges['vv']:.4f}")


MODE_CHANGE = {"frequency": 1 * GHZ, "phases": 8, "states": [(1, 0), (1, 1)], "edges": 3, "periods": 6}
ENERGY = {"cells": ["yadek_div23pt_1", "yadek_div23hd_1"], "frequency": 2 * GHZ, "settle": 8, "judged": 32}
SHORT = {"yadek_div23pt_1": "pt", "yadek_div23hd_1": "hd"}


def divider_energy(_cell=None):
    # energy per input cycle of both dividers in both modes, four instances on one clock in one transient
    setting = Setting()
    setting.include(LOAD)
    for name in ENERGY["cells"]:
        setting.include(name)
    frequency = ENERGY["frequency"]
    window = (ENERGY["settle"] / frequency, (ENERGY["settle"] + ENERGY["judged"]) / frequency)
    # one ideal clock, and two clock buffers for each cell as in the toggle benches, so that each CK edge
    # is the one a lone cell sees
    body = clock_chain(frequency).replace("XB2 ck clkb", "XB2 ck0 clkb")
    probes, commands, names = ["v(ck0)"], [], []
    cases = [(name, mode) for name in ENERGY["cells"] for mode in (1, 0)]
    for index, (name, mode) in enumerate(cases):
        level = "{vdd}" if mode else "0"
        if index:
            body += f"XB1{index} clkb{index} clk vdd 0 {DRIVER}\nXB2{index} ck{index} clkb{index} vdd 0 {DRIVER}\n"
        body += (f"VM{index} m{index} 0 {level}\nVS{index} s{index} 0 {{vdd}}\n"
                 f"X{index} q{index} ck{index} m{index} s{index} 0 {name}\n"
                 f"XL{index} l{index} ln{index} q{index} ln{index} vdd 0 {LOAD}\n")
        probes.append(f"v(q{index})")
        commands.append(f"meas tran e{index} integ i(vs{index}) from={window[0]} to={window[1]}")
        names.append(f"e{index}")
    commands = [f"tran {STEP:.0e} {window[1] + 1 / frequency:.6e} 0 {STEP:.0e}", "set wr_singlescale",
                f"wrdata wave.txt {' '.join(probes)}"] + commands
    values = setting.run("divider_energy", setting.deck("divide-by-2/3 cells, energy per input cycle", body,
                                                        commands, names), names)
    columns = read_columns(setting.folder / "divider_energy" / "wave.txt", len(probes))
    energies = {}
    for index, (name, mode) in enumerate(cases):
        ratio = 2 if mode else 3
        if not divides_by(columns[0], columns[1], columns[2 + index], setting.vdd, ENERGY["settle"],
                          ENERGY["judged"], ratio):
            raise BenchError(f"{name} does not divide by {ratio} at {frequency / GHZ:.4g} GHz in the energy run")
        energy = -values[f"e{index}"] * setting.vdd / ENERGY["judged"]
        energies[(name, ratio)] = energy
        print(f"{SHORT[name]}_div{ratio}_fj = {energy * 1e15:.3f}")
    ratio = energies[("yadek_div23hd_1", 2)] / energies[("yadek_div23pt_1", 2)]
    print(f"hd_to_pt_div2 = {ratio:.4f}")


def mode_window(library, cell, pin):
    # the setup and hold of the mode pin falling, from the corner's Liberty (ns)
    from yadek import liberty
    from yadek.views import children, middle

    try:
        top = liberty.parse(Path(library).read_text(), str(library))
    except (FileNotFoundError, liberty.LibertyError) as error:
        raise BenchError(f"the Liberty {library} cannot be read: {error}") from None
    cells = {c[1][0]: c for c in children(top, "cell")}
    if cell not in cells:
        raise BenchError(f"{library} has no cell {cell}")
    pins = {c[1][0]: c for c in children(cells[cell], "pin")}
    window = {}
    for timing in children(pins.get(pin, ("pin", [pin], {}, [])), "timing"):
        kind = timing[2].get("timing_type")
        tables = {t[0]: t for t in timing[3]}
        if kind in ("setup_rising", "hold_rising") and "fall_constraint" in tables:
            window[kind.split("_")[0]] = middle(tables["fall_constraint"])
    if set(window) != {"setup", "hold"}:
        raise BenchError(f"{library}: {cell} pin {pin} lacks a setup or hold of its falling edge")
    return window["setup"], window["hold"]


def expected_after_fall(state, fall, edges, setup, hold, header=True):
    # the model's Q after each edge, as every sequence allowed when the mode pin falls at fall: 1 at the
    # edges it misses, 0 at those it meets, and either at an edge whose setup and hold it falls between
    from yadek.characterise import divider_outputs

    choices = [[]]
    for edge in edges:
        if fall <= edge - setup:
            levels = [0]
        elif fall >= edge + hold:
            levels = [1]
        else:
            levels = [0, 1]
        choices = [modes + [level] for modes in choices for level in levels]
    return {tuple(divider_outputs(state, modes, header)) for modes in choices}


def judge_mode_change(times, clock, output, vdd, state, fall, setup, hold, edges_after):
    # whether Q follows the model from the start up to edges_after edges past the fall, and the time
    # from the fall to the first edge of Q that the model gives after it (None where Q does not follow)
    edges = crossings(times, clock, vdd / 2, +1)
    after = [k for k, t in enumerate(edges) if t > fall]
    if len(after) < edges_after or after[0] + edges_after >= len(edges):
        raise BenchError("the mode-change run holds too few clock edges after the fall")
    last = after[0] + edges_after
    judged = edges[:last]
    samples = [edges[k + 1] - 0.05 * (edges[k + 1] - edges[k]) for k in range(last)]
    levels = [output[min(range(len(times)), key=lambda i: abs(times[i] - t))] for t in samples]
    if any(LEVEL * vdd < v < (1 - LEVEL) * vdd for v in levels):
        return False, None
    seen = tuple(int(v > vdd / 2) for v in levels)
    if seen not in expected_after_fall(state, fall, judged, setup, hold):
        return False, None
    previous = [state[1]] + list(seen)
    changes = [k for k in range(last) if seen[k] != previous[k] and judged[k] > fall]
    if not changes:
        return True, None
    moves = crossings(times, output, vdd / 2, +1 if seen[changes[0]] else -1)
    moved = [t for t in moves if t > judged[changes[0]]]
    return True, (moved[0] - fall) if moved else None


def mode_change(cell):
    # from DFF1's gated nodes and the virtual supply at 0 V with MC = 1, MC falls once at each of the
    # phases of one CK period, in each state of divide-by-2; every instance runs in one transient
    from yadek.characterise import HeaderDivider, divider_next

    setting = Setting()
    setting.include(LOAD)
    library = ROOT / "lib" / f"yadek_{setting.corner}.lib"
    setup, hold = (value * 1e-9 for value in mode_window(library, cell, MODE_PIN[cell]))
    recipe = HeaderDivider(cell, setting.corner)
    period = 1 / MODE_CHANGE["frequency"]
    # one clock edge with MC = 1 takes the .ic state to the named one, and the falls lie in the period after it
    first = 0.5 * period
    body = (f"VCLK clk 0 PULSE(0 {{vdd}} {first:.6e} 20e-12 20e-12 {period / 2 - 20e-12:.6e} {period:.6e})\n"
            f"XB1 clkb clk vdd 0 {DRIVER}\nXB2 ck clkb vdd 0 {DRIVER}\n")
    runs, probes = [], ["v(ck)"]
    for state in MODE_CHANGE["states"]:
        before = next(s for s in ((0, 0), (0, 1), (1, 0), (1, 1)) if divider_next(*s, 1, header=True) == state)
        for k in range(MODE_CHANGE["phases"]):
            index = len(runs)
            fall = first + (k + 0.5) / MODE_CHANGE["phases"] * period
            body += spice.ramp(f"VM{index}", f"m{index}", [(0, setting.vdd), (fall - 15e-12, setting.vdd),
                                                            (fall + 15e-12, 0)])
            body += recipe.instance(index, f"q{index}", "ck", f"m{index}", before, gated=True)
            body += f"XL{index} l{index} ln{index} q{index} ln{index} vdd 0 {LOAD}\n"
            runs.append((state, before, k, fall))
            probes.append(f"v(q{index})")
    stop = period * MODE_CHANGE["periods"] + period
    commands = [f"tran {STEP:.0e} {stop:.6e} 0 {STEP:.0e}", "set wr_singlescale", f"wrdata wave.txt {' '.join(probes)}"]
    tag = "mode_change"
    setting.run(tag, setting.deck(f"{cell} fall of {MODE_PIN[cell]} at {MODE_CHANGE['phases']} phases", body,
                                  commands, []), [])
    columns = read_columns(setting.folder / tag / "wave.txt", len(probes))
    times, clock = columns[0], columns[1]
    errors, recovery = 0, []
    for index, (state, before, k, fall) in enumerate(runs):
        ok, delay = judge_mode_change(times, clock, columns[2 + index], setting.vdd, before, fall, setup, hold,
                                      MODE_CHANGE["edges"])
        label = f"state{state[0]}{state[1]}_phase{k}"
        print(f"{label}_follows = {int(ok)}")
        if not ok:
            errors += 1
        elif delay is not None:
            print(f"{label}_recovery_ps = {delay * 1e12:.1f}")
            recovery.append(delay)
    print(f"worst_phase_errors = {errors}")
    if recovery:
        print(f"recovery_ps = {max(recovery) * 1e12:.1f}")


def toggle_divider(cell):
    # each mode's limit by the toggle bench's bisection, and equation (1) from its 0.5 GHz run
    setting = Setting()
    setting.include(LOAD)
    for mode, ratio in ((1, 2), (0, 3)):
        counter = iter(range(100))
        reference = {}

        def passes(frequency):
            ok, delays = divider_run(setting, cell, frequency, mode, f"div{ratio}_{next(counter)}",
                                     step=low_end_step(frequency))
            if frequency == TOGGLE["low"] and delays:
                reference.update(delays)
            return ok

        limit = bisect(passes, TOGGLE["low"], TOGGLE["high"], TOGGLE["steps"], scale="log",
                       where=f"{cell} divide-by-{ratio} limit at {setting.corner}")
        print(f"div{ratio}_tplh_ps = {reference['tplh'] * 1e12:.2f}")
        print(f"div{ratio}_tphl_ps = {reference['tphl'] * 1e12:.2f}")
        print(f"div{ratio}_eq1_ghz = {1 / (2 * max(reference['tplh'], reference['tphl'])) / GHZ:.4f}")
        print(f"div{ratio}_energy_fj = {reference['energy'] * 1e15:.3f}")
        print(f"div{ratio}_ghz = {limit / GHZ:.4f}")
    if cell in HEADER_CELLS:
        header_share(setting, cell)


STARTUP = {"states": 8, "seed": 20261220, "frequency": 1 * GHZ, "cycles": 16, "step": 10e-12}


def inner_nets(netlist, cell):
    # the nets of the cell's subcircuit that are not its ports, as ngspice names them inside an instance
    nets, ports, inside = set(), [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = [w.lower() for w in words[2:]], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XxCcRr":
            count = 4 if words[0][0] in "Xx" else 2
            nets.update(w.lower() for w in words[1:1 + count])
    nets -= set(ports) | {"0"}
    if not nets:
        raise BenchError(f"{netlist} holds no inner nets of {cell}")
    return sorted(nets)


STARTUP_CELLS = ["yadek_div23pt_1", "yadek_div23hd_1"]


def startup(_cell=None):
    # from fixed random voltages on every inner net, the input cycles until the output divides right
    import random

    setting = Setting()
    setting.include(LOAD)
    draw = random.Random(STARTUP["seed"])
    worst = 0
    for cell in STARTUP_CELLS:
        setting.include(cell)
        path = setting.netlist if cell == setting.cell else ROOT / "build" / "extracted" / f"{cell}.spice"
        nets = inner_nets(path, cell)
        for mode, ratio in ((1, 2), (0, 3)):
            for k in range(STARTUP["states"]):
                levels = {net: draw.uniform(0, setting.vdd) for net in nets + ["q"]}
                initial = " ".join(f"v({'q' if net == 'q' else 'xdut.' + net})={v:.4f}" for net, v in levels.items())
                body = clock_chain(STARTUP["frequency"]) + divider(cell, mode) + f".ic {initial}\n"
                commands = [f"tran {STARTUP['step']:.0e} {STARTUP['cycles'] / STARTUP['frequency']:.6e} 0 "
                            f"{STARTUP['step']:.0e}",
                            "set wr_singlescale", "wrdata wave.txt v(ck) v(q)"]
                tag = f"startup_{SHORT[cell]}_div{ratio}_{k}"
                setting.run(tag, setting.deck(f"{cell} start-up {k}, divide-by-{ratio}", body, commands, []), [])
                times, clock, output = read_columns(setting.folder / tag / "wave.txt", 2)
                edge = settled_after(times, clock, output, setting.vdd, ratio)
                cycles = STARTUP["cycles"] if edge is None else edge + 1
                print(f"{SHORT[cell]}_div{ratio}_state{k}_cycles = {cycles}")
                worst = max(worst, cycles)
    print(f"worst_cycles = {worst}")


def switched_node(cell):
    # the levels of the node that the mode switch feeds (m2) and of the first-stage output it drives (a2),
    # in each mode at 1 GHz: each is sampled 20 ps before every clock edge after 8 cycles, where it has
    # settled, and the highest low and the lowest high are printed
    setting = Setting()
    setting.include(LOAD)
    for mode, ratio in ((1, 2), (0, 3)):
        body = clock_chain(1 * GHZ) + divider(cell, mode)
        commands = [f"tran {STEP:.0e} 24e-9 0 {STEP:.0e}", "set wr_singlescale", "wrdata wave.txt v(ck) v(xdut.m2) v(xdut.a2)"]
        tag = f"switched_div{ratio}"
        setting.run(tag, setting.deck(f"{cell} switched node, divide-by-{ratio}", body, commands, []), [])
        times, clock, switched, stage = read_columns(setting.folder / tag / "wave.txt", 3)
        edges = crossings(times, clock, setting.vdd / 2, +1) + crossings(times, clock, setting.vdd / 2, -1)
        moments = sorted(t - 20e-12 for t in edges if t > 8e-9)
        if len(moments) < 8:
            raise BenchError(f"{cell}: too few clock edges in the switched-node run")
        for name, values in (("m2", switched), ("a2", stage)):
            samples = [values[min(range(len(times)), key=lambda k: abs(times[k] - t))] for t in moments]
            lows = [v for v in samples if v < setting.vdd / 2]
            highs = [v for v in samples if v >= setting.vdd / 2]
            print(f"div{ratio}_{name}_low_max_v = {max(lows) if lows else 0.0:.4f}")
            print(f"div{ratio}_{name}_high_min_v = {min(highs) if highs else setting.vdd:.4f}")


def lowest_passing(results):
    # the lowest frequency of a list walked downwards before the first failure; a list whose first
    # frequency fails gives twice that frequency, which no row can meet
    passing = None
    for frequency, ok in results:
        if not ok:
            break
        passing = frequency
    if passing is None:
        return 2 * results[0][0]
    return passing


# the central cells that the bench covers, each flip-flop as a divide-by-2 and each divider in both modes;
# the other cells come from signoff extract beside the bench's own
LOWFREQ_CELLS = [("yadek_dfftspc_1", None), ("yadek_dffetspc_1", None), ("yadek_div23pt_1", 1),
                 ("yadek_div23pt_1", 0), ("yadek_div23hd_1", 1), ("yadek_div23hd_1", 0)]


def lowfreq(cell):
    setting = Setting()
    worst = None
    for name, mode in LOWFREQ_CELLS:
        setting.include(name)
        results = []
        for mhz in LOWFREQ["list_mhz"]:
            period = 1 / (mhz * 1e6)
            if mode is None:
                ratio, circuit = 2, flop_as_divider(name)
            else:
                ratio, circuit = (2 if mode else 3), divider(name, mode)
            settle, judged = LOWFREQ["settle"] * ratio // 2, LOWFREQ["judged"] * ratio // 2
            cycles = settle + judged + 1
            body = clock_chain(mhz * 1e6) + circuit
            commands = [f"tran 1e-11 {cycles * period:.6e} 0 {LOWFREQ['max_step']:.3e}", "set wr_singlescale",
                        "wrdata wave.txt v(ck) v(q)"]
            label = name if mode is None else f"{name}_div{ratio}"
            tag = f"lowfreq_{label}_{mhz}"
            setting.run(tag, setting.deck(f"{label} at {mhz} MHz", body, commands, []), [])
            times, clock, output = read_columns(setting.folder / tag / "wave.txt", 2)
            ok = divides_by(times, clock, output, setting.vdd, settle, judged, ratio)
            print(f"{label}_at_{mhz}mhz = {int(ok)}")
            results.append((mhz, ok))
        lowest = lowest_passing(results)
        print(f"{label}_fmin_mhz = {lowest:g}")
        worst = lowest if worst is None else max(worst, lowest)
    print(f"fmin_mhz = {worst:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yadek.benches", description="specification benches")
    parser.add_argument("bench", choices=["toggle", "toggle-divider", "startup", "switched", "lowfreq",
                                          "clamp", "mode-change", "divider-energy"])
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args(argv)
    if args.bench not in ("startup", "divider-energy") and not args.cell:
        parser.error(f"the {args.bench} bench needs a cell")
    try:
        {"toggle": toggle, "toggle-divider": toggle_divider, "startup": startup, "switched": switched_node,
         "lowfreq": lowfreq, "clamp": clamp, "mode-change": mode_change,
         "divider-energy": divider_energy}[args.bench](args.cell)
    except (BenchError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
