import pytest

from yadek import spice
from yadek.benches import crossings, read_columns
from yadek.characterise import divider_next
from yadek.liberty import parse
from yadek.spice import CORNERS
from yadek.template import ROOT

BUILD = ROOT / "build"
DIVIDERS = {"yadek_div23pt_1": "DC", "yadek_div23hd_1": "MC"}
CORNER_NAMES = ["typ_1p20V_25C", "slow_1p08V_125C"]


def cell_group(cell, corner):
    library = parse((BUILD / "lib" / f"yadek_{corner}.lib").read_text())
    return next(c for c in library[3] if c[0] == "cell" and c[1] == [cell])


def corner_entry(cell, corner, group):
    # the entry of a Q table at its largest input transition and load
    pin = next(p for p in cell_group(cell, corner)[3] if p[0] == "pin" and p[1] == ["Q"])
    timing = next(t for t in pin[3] if t[0] == "timing")
    table = next(t for t in timing[3] if t[0] == group)
    slews = [float(v) for v in table[2]["index_1"][0].split(",")]
    loads = [float(v) for v in table[2]["index_2"][0].split(",")]
    return slews[-1], loads[-1], float(table[2]["values"][-1].split(",")[-1])


def netlist(cell):
    path = BUILD / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make extract"
    return path


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", DIVIDERS)
def test_largest_table_entry_at_a_long_clock_period(tmp_path, cell, corner):
    # steady division in both modes at an 8 ns period, whose CK high phase outlasts every edge of Q; the
    # slower mode's delay and transition at the largest input transition and load against the tables
    name = CORNERS[corner]
    vdd = name.vdd
    slew, load, _ = corner_entry(cell, corner, "cell_rise")
    edge = slew * 1e-9 / 0.6
    period, cycles = 8e-9, 6
    deck = spice.header(name, [netlist(cell)], f"{cell} at a long clock period")
    deck += f"VDD vdd 0 {{vdd}}\nVCK ck 0 PULSE(0 {vdd} 1n {edge} {edge} {period / 2 - edge} {period})\n"
    for mode in (0, 1):
        deck += f"VM{mode} m{mode} 0 {mode * vdd}\nX{mode} q{mode} ck m{mode} vdd 0 {cell}\nC{mode} q{mode} 0 {load}p\n"
    stop = 1e-9 + cycles * period
    commands = [f"tran 5e-12 {stop:.6e} 0 5e-12", "set wr_singlescale", "wrdata wave.txt v(ck) v(q0) v(q1)"]
    spice.run(tmp_path / "long", deck + spice.control(commands, []), [], "long period")
    times, clock, *outputs = read_columns(tmp_path / "long" / "wave.txt", 3)
    edges = [t for t in crossings(times, clock, vdd / 2, +1) if t > 1e-9 + 2 * period]
    measured = {"cell_rise": [], "cell_fall": [], "rise_transition": [], "fall_transition": []}
    for q in outputs:
        for direction, sign in (("rise", +1), ("fall", -1)):
            middle = [t for t in crossings(times, q, vdd / 2, sign) if t > edges[0]][0]
            edge_at = max(t for t in edges if t < middle)
            low, high = (0.2 * vdd, 0.8 * vdd) if sign > 0 else (0.8 * vdd, 0.2 * vdd)
            start = [t for t in crossings(times, q, low, sign) if t > edge_at][0]
            end = [t for t in crossings(times, q, high, sign) if t > edge_at][0]
            measured[f"cell_{direction}"].append(middle - edge_at)
            measured[f"{direction}_transition"].append(end - start)
    for group, values in measured.items():
        table = corner_entry(cell, corner, group)[2] * 1e-9
        simulated = max(values)
        assert abs(simulated - table) <= max(0.05 * simulated, 2e-12), \
            f"{cell} at {corner}, {group}: {simulated * 1e12:.1f} ps at an 8 ns period, {table * 1e12:.1f} ps in the table"


def leakage_states(cell, corner):
    states = {}
    for group in cell_group(cell, corner)[3]:
        if group[0] == "leakage_power":
            states[group[2]["when"]] = float(group[2]["value"])
    return states


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", DIVIDERS)
def test_leakage_states_from_a_clocked_run(tmp_path, cell, corner):
    # the clock runs at 2 ns with 50 ps edges and stops after 6, 7 or 8 rising edges, high or after the
    # next fall, in each mode; 25 ns later the supply current of every stop whose Q is at the state's
    # level is averaged, as the states that the cell reaches with those pin levels, and the Liberty state
    # lies within a factor of 1.35 of it
    name = CORNERS[corner]
    vdd = name.vdd
    pin = DIVIDERS[cell]
    edge = 0.05e-9 / 0.6
    deck = spice.header(name, [netlist(cell)], f"{cell} leakage from a clocked run")
    commands, results, stops = ["tran 50p 45n 0 50p"], [], []
    for ck in (0, 1):
        for mode in (0, 1):
            for rises in (6, 7, 8):
                j = len(stops)
                points = [(0.0, 0.0)]
                for k in range(rises):
                    t = 1e-9 + 2e-9 * k
                    points += [(t, 0.0), (t + edge, vdd)]
                    if k < rises - 1 or not ck:
                        points += [(t + 1e-9, vdd), (t + 1e-9 + edge, 0.0)]
                stop = points[-1][0]
                deck += (f"VCK{j} ck{j} 0 PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")\n"
                         f"VM{j} m{j} 0 {mode * vdd}\nVDD{j} vdd{j} 0 {vdd}\nX{j} q{j} ck{j} m{j} vdd{j} 0 {cell}\n")
                commands += [f"meas tran i{j} avg i(vdd{j}) from={stop + 24e-9:.6e} to={stop + 25e-9:.6e}",
                             f"meas tran q{j} find v(q{j}) at={stop + 25e-9:.6e}"]
                results += [f"i{j}", f"q{j}"]
                stops.append((ck, mode))
    values = spice.run(tmp_path / "leakage", deck + spice.control(commands, results), results, "leakage")
    reached = {}
    for j, (ck, mode) in enumerate(stops):
        q = values[f"q{j}"]
        assert min(q, vdd - q) < 0.1 * vdd, f"{cell}: Q at {q:.3f} V after a stopped clock"
        when = "&".join([("CK" if ck else "!CK"), (pin if mode else f"!{pin}"), ("Q" if q > vdd / 2 else "!Q")])
        reached.setdefault(when, []).append(-values[f"i{j}"] * vdd * 1e12)
    liberty = leakage_states(cell, corner)
    far = {}
    for when, powers in reached.items():
        clocked = sum(powers) / len(powers)
        table = liberty.get(when)
        # a state still discharging a node into the supply draws a negative current, which must agree in sign
        if table is None or table * clocked <= 0 or max(abs(table), abs(clocked)) > 1.35 * min(abs(table), abs(clocked)):
            far[when] = (table, round(clocked, 1))
    assert not far, f"{cell} at {corner}: Liberty against the clocked run, in pW: {far}"


def ck_transition_and_loads(cell, corner):
    # the CK pin's max_transition in ns, and the smallest and the largest load of the Q tables in farads
    group = cell_group(cell, corner)
    ck = next(p for p in group[3] if p[0] == "pin" and p[1] == ["CK"])
    pin = next(p for p in group[3] if p[0] == "pin" and p[1] == ["Q"])
    table = next(t for t in next(t for t in pin[3] if t[0] == "timing")[3] if t[0] == "cell_rise")
    loads = [float(v) * 1e-12 for v in table[2]["index_2"][0].split(",")]
    return float(ck[2]["max_transition"]), (loads[0], loads[-1])


def q_edges(times, q, vdd, bounds):
    # the crossings of VDD/2 by Q in each interval between bounds, as +1 (rising) and -1 (falling)
    found = [[] for _ in bounds[:-1]]
    for direction in (+1, -1):
        for t in crossings(times, q, vdd / 2, direction):
            for k, (left, right) in enumerate(zip(bounds, bounds[1:])):
                if left <= t < right:
                    found[k].append((t, direction))
    return [[direction for _, direction in sorted(edges)] for edges in found]


@pytest.mark.parametrize("mode", [1, 0])
@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", DIVIDERS)
def test_q_edges_at_the_maximum_ck_transition_and_20_mhz(tmp_path, cell, corner, mode):
    # CK at the Liberty's maximum transition on both edges, a 50 ns period (20 MHz, the lowest working
    # frequency) with 50 % duty, the mode pin held, and two copies with the tables' smallest and largest
    # load on Q, from the operating point. After three lead-in cycles every crossing of VDD/2 by Q is
    # counted in each cycle, from the start of a CK rise to the start of the next: the model's edge where it
    # changes Q, and none where it keeps Q. The state at the end of the lead-in is not observable, so a copy
    # passes if it follows the model from any state whose Q matches
    name = CORNERS[corner]
    vdd = name.vdd
    slew, loads = ck_transition_and_loads(cell, corner)
    edge = slew * 1e-9 / 0.6
    period, lead, cycles = 50e-9, 3, 12
    first = 1e-9
    deck = spice.header(name, [netlist(cell)], f"{cell} at its maximum CK transition and 20 MHz")
    deck += (f"VDD vdd 0 {{vdd}}\nVCK ck 0 PULSE(0 {vdd} {first} {edge} {edge} {period / 2 - edge} {period})\n"
             f"VM m 0 {mode * vdd}\n")
    for j, load in enumerate(loads):
        deck += f"X{j} q{j} ck m vdd 0 {cell}\nCQ{j} q{j} 0 {load}\n"
    stop = first + cycles * period
    commands = [f"tran 20p {stop:.6e} 0 20p", "set wr_singlescale", "wrdata wave.txt v(q0) v(q1)"]
    spice.run(tmp_path / "edges", deck + spice.control(commands, []), [], f"{cell} at {corner}")
    times, *outputs = read_columns(tmp_path / "edges" / "wave.txt", 2)
    bounds = [first + k * period for k in range(lead, cycles)] + [stop]
    header = DIVIDERS[cell] == "MC"
    wrong = {}
    for load, q in zip(loads, outputs):
        seen = q_edges(times, q, vdd, bounds)
        level = q[min(range(len(times)), key=lambda i: abs(times[i] - bounds[0]))] > vdd / 2
        followed = []
        for q1 in (0, 1):
            state, due = (q1, int(level)), []
            for _ in seen:
                after = divider_next(*state, mode, header)
                due.append([] if after[1] == state[1] else [+1 if after[1] else -1])
                state = after
            followed.append(due == seen)
        if not any(followed):
            wrong[f"{load * 1e15:g} fF"] = seen
    assert not wrong, (f"{cell} at {corner}, {DIVIDERS[cell]} = {mode}, CK transition {slew} ns: crossings of VDD/2 "
                       f"by Q in cycles {lead + 1} to {cycles} {wrong}")
