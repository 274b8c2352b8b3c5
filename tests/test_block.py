import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from block.div89 import kept, rails
from yadek.template import ROOT, kit_folder

CASES = Path(__file__).parent / "cases"
WRITTEN = CASES / "block_kept_written.v"
FINAL = CASES / "block_kept_final.v"
RAILS_DEF = CASES / "block_rails.def"
WORST = re.compile(r"^MODE = (\d) (VDD|VSS) rail y = ([\d.]+) from x = ([\d.]+) to ([\d.]+): ([\d.]+) mA$")


# kept.py

def final_with(tmp_path, old, new):
    text = FINAL.read_text()
    assert old in text
    path = tmp_path / "6_final.v"
    path.write_text(text.replace(old, new))
    return path


def test_kept_passes_the_same_instances(capsys):
    assert kept.main([str(WRITTEN), str(FINAL)]) == 0
    assert "4 instances written, 4 in the final netlist" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, report", [
    (" yadek_inv_1 clock_inv (.Y(ck_n),\n    .A(CK));\n", "", "missing: clock_inv (yadek_inv_1)"),
    (" yadek_tie_1 tie", " yadek_buf_4 clock_buf_1 (.X(),\n    .A(ck_n));\n yadek_tie_1 tie",
     "added: clock_buf_1 (yadek_buf_4)"),
    (" yadek_buf_4 clock_buf", " yadek_inv_1 clock_buf", "changed: clock_buf (yadek_buf_4)"),
])
def test_kept_fails_a_changed_instance(tmp_path, capsys, old, new, report):
    assert kept.main([str(WRITTEN), str(final_with(tmp_path, old, new))]) == 1
    assert report in capsys.readouterr().out


def test_kept_fails_a_missing_or_empty_netlist(tmp_path, capsys):
    assert kept.main([str(WRITTEN), str(tmp_path / "6_final.v")]) == 2
    assert "error:" in capsys.readouterr().err
    (tmp_path / "empty.v").write_text("module block_kept (CK, Y);\nendmodule\n")
    assert kept.main([str(tmp_path / "empty.v"), str(tmp_path / "empty.v")]) == 2
    assert "holds no yadek instance" in capsys.readouterr().err


# rails.py

def hand_worst_vdd(inverter, buffer):
    # the VDD segment from x = 2.40 to 7.20 holds 0.96 of the 1.44 of clock_inv (at x = 1.92) and 3.36 of
    # the 3.84 of clock_buf (at x = 3.84)
    return inverter * 0.96 / 1.44 + buffer * 3.36 / 3.84


def write_currents(tmp_path, modes):
    lines = []
    for mode, currents in modes.items():
        lines += [f"{mode} {name} {value:.2f}" for name, value in currents.items()]
        lines.append(f"{mode} total {sum(currents.values()):.2f}")
    path = tmp_path / "supply.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_rails(capsys, currents, def_path=RAILS_DEF):
    code = rails.main(["--def", str(def_path), "--currents", str(currents)])
    output = capsys.readouterr()
    return code, output.out, output.err


def worst_line(out):
    match = WORST.match(out.splitlines()[0])
    assert match, out
    mode, net, y, start, end, load = match.groups()
    return int(mode), net, float(y), float(start), float(end), float(load)


def test_rails_worst_segment_by_hand(tmp_path, capsys):
    currents = write_currents(tmp_path, {1: {"clock_inv": 30.0, "clock_buf": 120.0},
                                         0: {"clock_inv": 30.0, "clock_buf": 100.0}})
    code, out, err = run_rails(capsys, currents)
    assert code == 0, err
    expected = pytest.approx(hand_worst_vdd(30.0, 120.0) / 1e3, abs=1e-4)
    assert worst_line(out) == (1, "VDD", 2.94, 2.40, 7.20, expected)

    found, _ = rails.measure(RAILS_DEF, currents)
    assert found[0][0] == pytest.approx(hand_worst_vdd(30.0, 120.0) * 1e-6, rel=1e-9)
    for mode, total in ((0, 130e-6), (1, 150e-6)):
        for net in ("VDD", "VSS"):
            assert sum(load for load, m, n, *_ in found if (m, n) == (mode, net)) == pytest.approx(total, rel=1e-9)


@pytest.mark.parametrize("buffer, code", [(205.70, 0), (205.72, 1)])
def test_rails_limit(tmp_path, capsys, buffer, code):
    # 199.99 and 200.01 uA on the worst segment, to the nearest 0.01
    currents = write_currents(tmp_path, {mode: {"clock_inv": 30.0, "clock_buf": buffer} for mode in (0, 1)})
    assert abs(hand_worst_vdd(30.0, buffer) - 200.0) < 0.015
    assert run_rails(capsys, currents)[0] == code


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("larger_first", [True, False])
@pytest.mark.parametrize("larger", ["clock_inv", "clock_buf"])
def test_rails_worst_in_any_order(tmp_path, capsys, mode, larger_first, larger):
    # with clock_inv larger, the VSS rail at y = 0 between the straps at 0.96 and 5.76 carries all of it
    values = {"clock_inv": 10.0, "clock_buf": 10.0, larger: 150.0}
    names = sorted(values, key=lambda name: name != larger)
    order = [mode, 1 - mode]
    if not larger_first:
        names.reverse()
        order.reverse()
    modes = {m: {name: values[name] / (1 if m == mode else 2) for name in names} for m in order}
    code, out, err = run_rails(capsys, write_currents(tmp_path, modes))
    assert code == 0, err
    if larger == "clock_inv":
        expected = (mode, "VSS", 0.0, 0.96, 5.76, pytest.approx(0.150, abs=1e-4))
    else:
        expected = (mode, "VDD", 2.94, 2.40, 7.20, pytest.approx(hand_worst_vdd(10.0, 150.0) / 1e3, abs=1e-4))
    assert worst_line(out) == expected


GOOD_CURRENTS = "1 clock_inv 30.00\n1 clock_buf 120.00\n1 total 150.00\n0 clock_inv 30.00\n0 clock_buf 100.00\n"


@pytest.mark.parametrize("currents, message", [
    (GOOD_CURRENTS + "0 clock_buf 1O0.00\n", "does not parse"),
    (GOOD_CURRENTS + "ngspice: timestep too small\n", "does not parse"),
    (GOOD_CURRENTS + "0 clock_inv\n", "does not parse"),
    ("1 clock_inv 30.00\n1 clock_buf 120.00\n1 total 150.00\n", "no currents for MODE = 0"),
    (GOOD_CURRENTS.replace("0 clock_buf 100.00\n", ""), "different instances"),
    (GOOD_CURRENTS.replace("clock_buf", "clock_buffer"), "not a component"),
    ("", "no currents for MODE = 0"),
], ids=["letter", "message", "short", "one_mode", "one_instance", "unplaced", "empty"])
def test_rails_fails_a_bad_currents_file(tmp_path, capsys, currents, message):
    path = tmp_path / "supply.txt"
    path.write_text(currents)
    code, out, err = run_rails(capsys, path)
    assert code == 2
    assert message in err
    assert "worst segment" not in out


@pytest.mark.parametrize("cut, message", [
    (("SPECIALNETS 2 ;", "END SPECIALNETS\n"), "no SPECIALNETS section"),
    (("COMPONENTS 6 ;", "END COMPONENTS\n"), "no COMPONENTS section"),
    (("      NEW Metal1 400 + SHAPE FOLLOWPIN ( 0 2940 )", "\n"), "net VDD has 0 Metal1 rails"),
    (("UNITS", "\n"), "UNITS"),
], ids=["specialnets", "components", "rail", "units"])
def test_rails_fails_a_garbled_def(tmp_path, capsys, cut, message):
    text = RAILS_DEF.read_text()
    start = text.index(cut[0])
    end = text.index(cut[1], start) + len(cut[1])
    path = tmp_path / "6_final.def"
    path.write_text(text[:start] + text[end:])
    currents = write_currents(tmp_path, {mode: {"clock_inv": 30.0, "clock_buf": 120.0} for mode in (0, 1)})
    code, out, err = run_rails(capsys, currents, path)
    assert code == 2
    assert message in err


def test_rails_fails_an_unparsed_component(tmp_path, capsys):
    path = tmp_path / "6_final.def"
    path.write_text(RAILS_DEF.read_text().replace("+ PLACED ( 3840 2940 ) FS ;", "+ PLACED ( 3840 2940 ) ;"))
    currents = write_currents(tmp_path, {mode: {"clock_inv": 30.0, "clock_buf": 120.0} for mode in (0, 1)})
    code, out, err = run_rails(capsys, currents, path)
    assert code == 2
    assert "clock_buf yadek_buf_4 + PLACED ( 3840 2940 ) ; does not parse" in err.replace("'", "")


def test_rails_fails_missing_files(tmp_path, capsys):
    currents = write_currents(tmp_path, {mode: {"clock_inv": 30.0, "clock_buf": 120.0} for mode in (0, 1)})
    assert run_rails(capsys, currents, tmp_path / "6_final.def")[0] == 2
    assert run_rails(capsys, tmp_path / "none.txt")[0] == 2


def test_rails_exit_codes_from_the_command_line(tmp_path):
    command = [sys.executable, "-m", "block.div89.rails", "--def", str(RAILS_DEF), "--currents"]
    over = write_currents(tmp_path, {mode: {"clock_inv": 30.0, "clock_buf": 205.72} for mode in (0, 1)})
    assert subprocess.run(command + [str(over)], cwd=ROOT, capture_output=True, timeout=60).returncode == 1
    (tmp_path / "garbled.txt").write_text(GOOD_CURRENTS + "garbled\n")
    done = subprocess.run(command + [str(tmp_path / "garbled.txt")], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 2
    assert "does not parse" in done.stderr


# check_rows.tcl and check_taps.tcl

@pytest.mark.parametrize("case, code", [
    ("block_rows_clean", None),
    ("block_taps_left_end", None),
    ("block_taps_right_end", None),
    ("block_taps_pitch", None),
    ("block_taps_left_end_past", 912),
    ("block_taps_right_end_past", 912),
    ("block_taps_pitch_past", 913),
    ("block_taps_missing", 911),
    ("block_rows_off_grid_x", 901),
    ("block_rows_off_grid_y", 901),
    ("block_rows_site", 902),
    ("block_rows_orientation", 903),
    ("block_rows_none", 904),
])
def test_row_and_tap_checks(tmp_path, case, code):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    technology = kit_folder("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    assert technology.is_file(), technology
    sites = f"{ROOT / 'lef' / 'yadek7t.lef'} {CASES / 'block_other_site.lef'}"
    env = dict(os.environ, TECH_LEF=str(technology), SITE_LEFS=sites, TAP_LEF=str(ROOT / "lef" / "yadek_tap_1.lef"),
               CASE_DEF=str(CASES / f"{case}.def"), CHECKS=str(ROOT / "platform" / "yadek"))
    done = subprocess.run([openroad, "-exit", "-no_init", str(CASES / "block_checks.tcl")], env=env, cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert "ODB-0134" in log, log
    if code is None:
        assert done.returncode == 0, log
        assert "[INFO FLW-0914]" in log and "ERROR" not in log, log
    else:
        assert done.returncode != 0, log
        assert f"[ERROR FLW-{code:04d}]" in log, log
        assert "FLW-0914" not in log, log
