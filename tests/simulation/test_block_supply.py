from block.div89 import supply
from yadek import spice
from yadek.liberty import parse
from yadek.spice import CORNERS
from yadek.template import ROOT

TYP = CORNERS["typ_1p20V_25C"]
FREQUENCY = 2.5e9
PERIOD = 1 / FREQUENCY
EDGE = 20e-12
SETTLE, JUDGED = 4, 16
PF = 1e-12


def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make extract"
    return path


def instance(name, cell, nets):
    return f"X{name} {' '.join(nets[port] for port in supply.ports(netlist(cell), cell))} {cell}"


def clock_inv_by_charge(folder):
    # clock_inv on its own supply, loaded by clock_buf, which drives the CK pins of both 2/3 cells
    cells = ("yadek_inv_1", "yadek_buf_4", "yadek_div23pt_1", "yadek_div23hd_1")
    deck = spice.header(TYP, [netlist(cell) for cell in cells], "clock_inv supply charge over whole cycles")
    deck += "\n".join([
        f"VCK CK 0 PULSE(0 {{vdd}} 0 {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        "VINV vdd_inv 0 {vdd}",
        "VDD vdd 0 {vdd}",
        instance("clock_inv", "yadek_inv_1", {"Y": "ck_n", "A": "CK", "VDD": "vdd_inv", "VSS": "0"}),
        instance("clock_buf", "yadek_buf_4", {"X": "ck_buf", "A": "ck_n", "VDD": "vdd", "VSS": "0"}),
        instance("pt_div23", "yadek_div23pt_1", {"Q": "pt_q", "CK": "ck_buf", "DC": "vdd", "VDD": "vdd", "VSS": "0"}),
        instance("hd_div23", "yadek_div23hd_1", {"Q": "hd_q", "CK": "ck_buf", "MC": "vdd", "VDD": "vdd", "VSS": "0"}),
    ]) + "\n"
    stop = (SETTLE + JUDGED) * PERIOD
    deck += spice.control([f"tran 1e-12 {stop:.6e} 0 1e-12",
                           f"meas tran charge integ i(vinv) from={SETTLE * PERIOD:.6e} to={stop:.6e}"], ["charge"])
    values = spice.run(folder, deck, ["charge"], "clock_inv by integ")
    return -values["charge"] / (JUDGED * PERIOD)


def cell_group(library, cell):
    for child in library[3]:
        if child[0] == "cell" and child[1] == [cell]:
            return child
    raise AssertionError(f"{cell} is not in the typical Liberty")


def pin_group(cell, pin):
    for child in cell[3]:
        if child[0] == "pin" and child[1] == [pin]:
            return child
    raise AssertionError(f"{cell[1][0]} has no pin {pin}")


def interpolate(table, slew, load):
    slews = [float(v) for v in table[2]["index_1"][0].split(",")]
    loads = [float(v) for v in table[2]["index_2"][0].split(",")]
    values = [[float(v) for v in row.split(",")] for row in table[2]["values"]]
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load)
    s = (slew - slews[i]) / (slews[i + 1] - slews[i])
    c = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - s) * (1 - c) * values[i][j] + s * (1 - c) * values[i + 1][j]
            + (1 - s) * c * values[i][j + 1] + s * c * values[i + 1][j + 1])


def clock_inv_by_liberty():
    # I = f (C V + (E_rise + E_fall) / V), with C the capacitance of pin A of clock_buf and E the inverter's
    # internal energy at the source's 20-80 % slew and that load. It leaves out leakage, the Miller charge
    # of clock_buf's switching output on its input, the change of that input's capacitance with voltage,
    # and the overlap of the edges, which the Liberty tables measure one at a time.
    library = parse((ROOT / "lib" / "yadek_typ_1p20V_25C.lib").read_text())
    load = float(pin_group(cell_group(library, "yadek_buf_4"), "A")[2]["capacitance"])
    output = pin_group(cell_group(library, "yadek_inv_1"), "Y")
    power = [child for child in output[3] if child[0] == "internal_power"][0]
    tables = {table[0]: table for table in power[3]}
    slew = 0.6 * EDGE * 1e9
    energy = interpolate(tables["rise_power"], slew, load) + interpolate(tables["fall_power"], slew, load)
    return FREQUENCY * (load * PF * TYP.vdd + energy * PF / TYP.vdd)


def test_clock_inv_supply_against_integ_and_liberty(tmp_path):
    # supply.py's own deck for MODE = 1 with a shorter window, because the whole 90 cycles take about 95 s
    # of one core; the clock inverter's load does not depend on the dividers' state
    theirs = supply.currents(TYP, FREQUENCY, 1, tmp_path / "supply", settle=4, judged=12)["clock_inv"]
    ours = clock_inv_by_charge(tmp_path / "integ")
    hand = clock_inv_by_liberty()
    print(f"clock_inv: supply.py {theirs * 1e6:.2f} uA, integ {ours * 1e6:.2f} uA, Liberty {hand * 1e6:.2f} uA")
    assert 20e-6 < theirs < 26e-6
    assert abs(ours / theirs - 1) < 0.05
    assert abs(hand / ours - 1) < 0.30
