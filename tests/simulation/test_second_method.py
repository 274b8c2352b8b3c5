import json
import re

import pytest

from yadek import spice
from yadek.benches import Setting, toggle_run
from yadek.liberty import parse
from yadek.spice import CORNERS
from yadek.template import ROOT

BUILD = ROOT / "build"
TYP = CORNERS["typ_1p20V_25C"]


def netlist(cell):
    path = BUILD / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make extract"
    return path


def bench_setting(tmp_path, monkeypatch, cell):
    # the environment that signoff gives a command bench, at typ_1p20V_25C, for the cell's netlist
    header = tmp_path / "header.spice"
    header.write_text(f".lib {spice.kit_folder(spice.KIT)}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                      f".temp {TYP.temp:g}\n.param vdd={TYP.vdd:g}\n")
    for key, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_VDD": TYP.vdd,
                       "SIGNOFF_NETLIST": netlist(cell), "SIGNOFF_CORNER": TYP.name}.items():
        monkeypatch.setenv(key, str(value))


def liberty_table(cell, pin, group):
    library = parse((BUILD / "lib" / "yadek_typ_1p20V_25C.lib").read_text())
    for child in library[3]:
        if child[0] == "cell" and child[1] == [cell]:
            for item in child[3]:
                if item[0] == "pin" and item[1] == [pin]:
                    timing = [t for t in item[3] if t[0] == "timing"][0]
                    table = [t for t in timing[3] if t[0] == group][0]
                    slews = [float(v) for v in table[2]["index_1"][0].split(",")]
                    loads = [float(v) for v in table[2]["index_2"][0].split(",")]
                    values = [[float(v) for v in row.split(",")] for row in table[2]["values"]]
                    return slews, loads, values
    raise AssertionError(f"{cell}/{pin}/{group} is not in the typical Liberty")


def test_clock_to_q_delay_against_a_pulse_source_run(tmp_path):
    # the characteriser's CK to Q rise at the middle of its table, against a separate deck that drives
    # CK and D from PULSE sources and measures with .measure at a 0.1 ps step
    slews, loads, rise = liberty_table("yadek_dfftspc_1", "Q", "cell_rise")
    _, _, fall = liberty_table("yadek_dfftspc_1", "Q", "cell_fall")
    slew, load = slews[2], loads[2]
    edge = slew / 0.6
    deck = spice.header(TYP, [netlist("yadek_dfftspc_1")], "CK to Q by PULSE sources")
    deck += (f"VDD vdd 0 {{vdd}}\n"
             f"VCK ck 0 PULSE(0 {{vdd}} 1n {edge}n {edge}n 1n 2n)\n"
             f"VD d 0 PULSE(0 {{vdd}} 2.5n 50p 50p 2n 4n)\n"
             f"X1 q qn ck d vdd 0 yadek_dfftspc_1\nC1 q 0 {load}p\nC2 qn 0 {load}p\n"
             ".tran 0.1p 8n 0 0.1p\n"
             f".measure tran rise trig v(ck) val=0.6 rise=2 targ v(q) val=0.6 rise=1\n"
             f".measure tran fall trig v(ck) val=0.6 rise=3 targ v(q) val=0.6 fall=1 td=3.5n\n"
             ".end\n")
    spice.run(tmp_path / "pulse", deck, [], "second method")
    output = (tmp_path / "pulse" / "ngspice.out").read_text()
    values = {name: float(re.search(rf"^{name}\s*=\s*(\S+)", output, re.M).group(1)) for name in ("rise", "fall")}
    assert values["rise"] * 1e9 == pytest.approx(rise[2][2], rel=0.03)
    assert values["fall"] * 1e9 == pytest.approx(fall[2][2], rel=0.03)
    # the two edges differ by more than the tolerance, so a swapped edge would show
    assert abs(rise[2][2] - fall[2][2]) > 0.06 * rise[2][2]


def test_input_capacitance_against_an_ac_sweep(tmp_path):
    # charge over swing from the characterisation, against the small-signal capacitance at 1 MHz averaged
    # over the input's DC range, which is the same charge when the cell follows its DC transfer curve
    results = json.loads((BUILD / "char" / "results.json").read_text())
    pin = results["yadek_buf_4/typ_1p20V_25C"]["inputs"]["A"]
    charge_over_swing = (pin["rise"] + pin["fall"]) / 2
    points = 25
    deck = spice.header(TYP, [netlist("yadek_buf_4")], "input capacitance by AC")
    deck += "VDD vdd 0 {vdd}\nVIN a 0 DC 0 AC 1\nX1 x a vdd 0 yadek_buf_4\n"
    commands = ["let k = 0", f"let total = 0"]
    commands += [f"while k < {points}",
                 f"let level = {TYP.vdd} * k / {points - 1}",
                 "alter vin dc = level",
                 "ac lin 1 1e6 1e6",
                 "let c = abs(imag(i(vin))) / (2 * 3.141592653589793 * 1e6)",
                 f"let weight = 1 - 0.5 * ((k = 0) + (k = {points - 1}))",
                 "let total = total + weight * c",
                 "let k = k + 1",
                 "end",
                 f"let cap = total / {points - 1}"]
    values = spice.run(tmp_path / "ac", deck + spice.control(commands, ["cap"]), ["cap"], "second method")
    assert values["cap"] * 1e12 == pytest.approx(charge_over_swing, rel=0.15)


def test_toggle_limit_at_a_finer_time_step(tmp_path, monkeypatch):
    # the bench's limit at typ_1p20V_25C, found at a 5 ps largest step, holds at 0.25 ps: 5 % below it the
    # flip-flop divides and 5 % above it does not
    report = json.loads((BUILD / "signoff" / "yadek" / "report.json").read_text())
    fmax = report["figures"]["spec.toggle_tspc_typ"] * 1e9
    bench_setting(tmp_path, monkeypatch, "yadek_dfftspc_1")
    setting = Setting()
    below, _ = toggle_run(setting, "yadek_dfftspc_1", fmax / 1.05, "below", step=0.25e-12)
    above, _ = toggle_run(setting, "yadek_dfftspc_1", fmax * 1.05, "above", step=0.25e-12)
    assert below and not above


def ported_netlist(source, cell, path):
    # the header's source and the clamp's source moved onto ports of their own, VDDH and VSSC
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == cell:
            line += " VDDH VSSC"
        elif words and words[0][0] in "Xx" and len(words) > 5 and words[2].lower() == "mc":
            nets = [w.lower() for w in words[1:5]]
            if words[5] == "sg13_lv_pmos" and {nets[0], nets[2]} == {"vv", "vdd"}:
                words[1 if nets[0] == "vdd" else 3] = "VDDH"
            elif words[5] == "sg13_lv_nmos" and {nets[0], nets[2]} == {"x1", "vss"}:
                words[1 if nets[0] == "vss" else 3] = "VSSC"
            line = " ".join(words)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("mode, settle, judged, initial, figure", [
    (0, 8, 32, "", "header"),
    (1, 0, 8, ".ic v(xdut.vv)=1.2\n", "clamp"),
])
def test_header_and_clamp_charge_against_their_own_supplies(tmp_path, monkeypatch, mode, settle, judged, initial,
                                                            figure):
    # the bench's sense sources inside the cell against a run in which the header and the clamp take their
    # charge from supplies of their own; the header in divide-by-3, where it conducts, and the clamp while
    # it drains the virtual supply after MC rises
    from yadek.benches import DRIVER, LOAD, clock_chain, header_charges

    cell = "yadek_div23hd_1"
    bench_setting(tmp_path, monkeypatch, cell)
    setting = Setting()
    setting.include(LOAD)
    frequency = 2e9
    sensed = header_charges(setting, cell, frequency, mode, settle, judged, "sensed", initial)

    ported = ported_netlist(netlist(cell), cell, tmp_path / "ported.spice")
    window = (settle / frequency, (settle + judged) / frequency)
    level = "{vdd}" if mode else "0"
    deck = spice.header(TYP, [ported, netlist(DRIVER), netlist(LOAD)], "header and clamp on supplies of their own")
    deck += (f"VDD vdd 0 {{vdd}}\n{clock_chain(frequency)}VMODE m 0 {level}\nVDUT vdut 0 {{vdd}}\n"
             f"VDDH vddh 0 {{vdd}}\nVSSC vssc 0 0\nXDUT q ck m vdut 0 vddh vssc {cell}\n"
             f"XLOAD q2 qn2 q qn2 vdd 0 {LOAD}\n{initial}")
    deck += spice.control([f"tran 1e-12 {window[1]:.6e} 0 1e-12",
                           f"meas tran header integ i(vddh) from={window[0]} to={window[1]}",
                           f"meas tran clamp integ i(vssc) from={window[0]} to={window[1]}"], ["header", "clamp"])
    values = spice.run(tmp_path / "ported", deck, ["header", "clamp"], "second method")
    second = {"header": -values["header"], "clamp": values["clamp"]}
    assert abs(sensed[figure]) > 0.5e-15
    assert sensed[figure] == pytest.approx(second[figure], rel=0.02)


def test_etspc_clock_to_q_energy_against_a_pulse_source_run(tmp_path):
    # the E-TSPC flip-flop's energy of a Q rise plus a Q fall at 10 ps and 24 fF, slow corner, against a
    # deck of PULSE sources: each event's supply charge less that of a copy whose D holds the captured
    # level, measured by .measure at a 0.5 ps step
    slow = CORNERS["slow_1p08V_125C"]
    library = parse((BUILD / "lib" / "yadek_slow_1p08V_125C.lib").read_text())
    cell = next(c for c in library[3] if c[0] == "cell" and c[1] == ["yadek_dffetspc_1"])
    pin = next(p for p in cell[3] if p[0] == "pin" and p[1] == ["Q"])
    power = next(g for g in pin[3] if g[0] == "internal_power")
    tables = {t[0]: [[float(v) for v in row.split(",")] for row in t[2]["values"]] for t in power[3]}
    slews = [float(v) for v in next(t for t in power[3] if t[0] == "rise_power")[2]["index_1"][0].split(",")]
    loads = [float(v) for v in next(t for t in power[3] if t[0] == "rise_power")[2]["index_2"][0].split(",")]
    assert slews[0] == pytest.approx(0.01) and loads[-1] == pytest.approx(0.024)
    table_sum = (tables["rise_power"][0][-1] + tables["fall_power"][0][-1]) * 1e3

    edge = 0.01 / 0.6
    vdd = slow.vdd
    deck = spice.header(slow, [netlist("yadek_dffetspc_1")], "E-TSPC energy by PULSE sources")
    # CK rises at 1, 3 and 5 ns; D rises at 2.5 ns and falls at 4.5 ns, so the edges capture 0, 1, 0
    deck += (f"VCK ck 0 PULSE(0 {{vdd}} 1n {edge}n {edge}n 1n 2n)\n"
             f"VD d 0 PULSE(0 {{vdd}} 2.5n 50p 50p 1.95n 10n)\n"
             f"VE vde 0 {{vdd}}\nVH vdh 0 {{vdd}}\nVL vdl 0 {{vdd}}\nVDHI dhi 0 {{vdd}}\nVDLO dlo 0 0\n"
             "XE q qn ck d vde 0 yadek_dffetspc_1\nCQ q 0 24f\nCQN qn 0 24f\n"
             "XH qh qnh ck dhi vdh 0 yadek_dffetspc_1\nXL ql qnl ck dlo vdl 0 yadek_dffetspc_1\n"
             ".tran 0.5p 6.5n 0 0.5p\n"
             ".measure tran erise integ i(ve) from=3n to=4n\n.measure tran brise integ i(vh) from=3n to=4n\n"
             ".measure tran efall integ i(ve) from=5n to=6n\n.measure tran bfall integ i(vl) from=5n to=6n\n"
             ".end\n")
    spice.run(tmp_path / "energy", deck, [], "second method")
    output = (tmp_path / "energy" / "ngspice.out").read_text()
    values = {name: float(re.search(rf"^{name}\s*=\s*(\S+)", output, re.M).group(1))
              for name in ("erise", "brise", "efall", "bfall")}
    cv2 = 24e-15 * vdd ** 2
    rise = (-values["erise"] + values["brise"]) * vdd - cv2
    fall = (-values["efall"] + values["bfall"]) * vdd - cv2
    second = (rise + fall) * 1e15
    assert second == pytest.approx(table_sum, abs=max(2.0, 0.1 * abs(table_sum)))


def test_divider_energy_against_a_lone_run(tmp_path, monkeypatch, capsys):
    # the energy bench's figure for yadek_div23pt_1 in divide-by-2, four cells on one clock and a charge
    # integral, against the toggle bench's run of that cell alone, which averages the supply current
    from yadek.benches import divider_energy, divider_run

    bench_setting(tmp_path, monkeypatch, "yadek_div23hd_1")
    divider_energy()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist("yadek_div23pt_1")))
    setting = Setting()
    setting.include("yadek_dfftspc_1")
    ok, delays = divider_run(setting, "yadek_div23pt_1", 2e9, 1, "lone")
    assert ok
    assert float(printed["pt_div2_fj"]) == pytest.approx(delays["energy"] * 1e15, rel=0.03)
    # the two modes differ by more than the tolerance, so swapped modes would show
    assert abs(float(printed["pt_div3_fj"]) - float(printed["pt_div2_fj"])) > 0.03 * float(printed["pt_div2_fj"])
