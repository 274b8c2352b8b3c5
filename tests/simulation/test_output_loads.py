import pytest

from yadek import spice
from yadek.benches import crossings, read_columns
from yadek.liberty import parse
from yadek.spice import CORNERS
from yadek.template import ROOT

BUILD = ROOT / "build"
FLOPS = ["yadek_dfftspc_1", "yadek_dffetspc_1"]


def table_entry(cell, corner, pin, group, slew, load):
    # a Liberty table of the output pin read at one of its grid points
    library = parse((BUILD / "lib" / f"yadek_{corner}.lib").read_text())
    cell_group = next(c for c in library[3] if c[0] == "cell" and c[1] == [cell])
    pin_group = next(p for p in cell_group[3] if p[0] == "pin" and p[1] == [pin])
    timing = next(t for t in pin_group[3] if t[0] == "timing")
    table = next(t for t in timing[3] if t[0] == group)
    slews = [float(v) for v in table[2]["index_1"][0].split(",")]
    loads = [float(v) for v in table[2]["index_2"][0].split(",")]
    values = [[float(v) for v in row.split(",")] for row in table[2]["values"]]
    return values[slews.index(slew)][loads.index(load)] * 1e-9


def edges_of(times, clock, output, vdd, sign):
    # CK to output at 50 % and the output's 20 to 80 % transition, for every output edge in one direction
    rising = crossings(times, clock, vdd / 2, +1)
    low, high = (0.2 * vdd, 0.8 * vdd) if sign > 0 else (0.8 * vdd, 0.2 * vdd)
    found = []
    for middle in crossings(times, output, vdd / 2, sign):
        edge = max(t for t in rising if t < middle)
        start = max(t for t in crossings(times, output, low, sign) if t < middle)
        end = min(t for t in crossings(times, output, high, sign) if t > middle)
        found.append((middle - edge, end - start))
    return found


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
@pytest.mark.parametrize("cell", FLOPS)
@pytest.mark.parametrize("output, other", [("QN", "Q"), ("Q", "QN")])
def test_each_output_follows_its_own_table_whatever_the_other_carries(tmp_path, cell, corner, output, other):
    # the output at 6 fF and the other output at the smallest and at the largest load of the table; CK
    # has 40 ps edges and a 2 ns period, and D changes in the middle of CK low so that the edges capture
    # 1, 0, 1, 0. Each delay and transition lies within 5 % or 2 ps of the table at 40 ps and 6 fF
    name = CORNERS[corner]
    vdd = name.vdd
    slew, load = 0.04, 0.006
    edge = slew * 1e-9 / 0.6
    netlist = BUILD / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    deck = spice.header(name, [netlist], f"{cell} {output} against the load on {other}")
    deck += (f"VDD vdd 0 {{vdd}}\nVCK ck 0 PULSE(0 {vdd} 1n {edge} {edge} {1e-9 - edge} 2n)\n"
             f"VD d 0 PULSE({vdd} 0 2.5n 50p 50p {2e-9 - 50e-12} 4n)\n")
    for j, other_load in enumerate((0.001, 0.024)):
        loads = {output: load, other: other_load}
        deck += f"X{j} q{j} qn{j} ck d vdd 0 {cell}\nCQ{j} q{j} 0 {loads['Q']}p\nCQN{j} qn{j} 0 {loads['QN']}p\n"
    node = "q" if output == "Q" else "qn"
    commands = ["tran 1p 10.5n 0 1p", "set wr_singlescale", f"wrdata wave.txt v(ck) v({node}0) v({node}1)"]
    spice.run(tmp_path / "loads", deck + spice.control(commands, []), [], "loads")
    times, clock, *waves = read_columns(tmp_path / "loads" / "wave.txt", 3)
    off = []
    for direction, sign in (("rise", +1), ("fall", -1)):
        delay_table = table_entry(cell, corner, output, f"cell_{direction}", slew, load)
        transition_table = table_entry(cell, corner, output, f"{direction}_transition", slew, load)
        for other_load, wave in zip((1, 24), waves):
            for delay, transition in edges_of(times, clock, wave, vdd, sign)[1:]:
                for figure, simulated, table in (("delay", delay, delay_table), ("transition", transition, transition_table)):
                    if abs(simulated - table) > max(0.05 * table, 2e-12):
                        off.append(f"{direction} {figure} {simulated * 1e12:.1f} ps with {other} at {other_load} fF, "
                                   f"table {table * 1e12:.1f} ps")
    assert not off, f"{cell} at {corner}: " + "; ".join(off)
