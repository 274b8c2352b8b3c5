import subprocess
import sys
from pathlib import Path

import pytest

from yadek import floating_nodes, switch_level
from yadek.template import ROOT

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from switch_cases import CLAMPED_STAGE, GATED_STAGE, RATIOED, THREE_STATE, TSPC_STAGE, circuit  # noqa: E402
from transistor_cases import header_cell  # noqa: E402

TEMPLATE = str(ROOT / "tech" / "yadek7t.toml")
DECK = ROOT / "decks" / "floating_nodes.py"


def findings(text, pins, held, clock="CK"):
    network = switch_level.Network(circuit(text, pins))
    modes = switch_level.modes_for(network, [switch_level.Mode("mode", held)], clock)
    found = []
    for mode in modes:
        found += switch_level.judge(network, mode, switch_level.simulate(network, mode))
    return found


# dynamic nodes

@pytest.mark.parametrize("d", [0, 1])
def test_tspc_stage_is_restored_every_cycle(d):
    assert findings(TSPC_STAGE, "D CK OUTB", {"D": d}) == []


def test_gated_stage_without_clamp_floats():
    found = findings(GATED_STAGE, "D CK EN OUTB", {"EN": 1, "D": 0})
    assert [(f.net, f.kind) for f in found] == [("X", "FLOATING")]


def test_gated_stage_with_d_high_is_held_by_its_own_nmos():
    assert findings(GATED_STAGE, "D CK EN OUTB", {"EN": 1, "D": 1}) == []


@pytest.mark.parametrize("d", [0, 1])
def test_clamp_holds_the_gated_stage(d):
    assert findings(CLAMPED_STAGE, "D CK EN OUTB", {"EN": 1, "D": d}) == []


def test_header_on_powers_the_stage():
    assert findings(GATED_STAGE, "D CK EN OUTB", {"EN": 0, "D": 0}) == []


def test_unpowered_nodes_leak_to_0():
    network = switch_level.Network(circuit(GATED_STAGE, "D CK EN OUTB"))
    mode = switch_level.Mode("off", {"EN": 1, "D": 0}, "CK")
    run = switch_level.simulate(network, mode)
    assert run["values"][network.index["V"]] == 0
    assert "V" not in {network.names[k] for k in run["powered"]}


def test_three_state_output_is_reported_and_not_flagged():
    found = findings(THREE_STATE, "A TE_B Z", {"TE_B": 1}, clock=None)
    assert {(f.net, f.kind) for f in found} == {("Z", "THREE_STATE")}
    assert findings(THREE_STATE, "A TE_B Z", {"TE_B": 0}, clock=None) == []


@pytest.mark.parametrize("order", [1, -1])
def test_ratioed_fight_goes_to_the_wider_path(order):
    text = "\n".join(RATIOED.strip().splitlines()[::order])
    network = switch_level.Network(circuit(text, "D CK OUT"))
    run = switch_level.simulate(network, switch_level.Mode("d_high", {"D": 1, "CK": 0}))
    assert run["values"][network.index["A"]] == 0
    assert run["values"][network.index["OUT"]] == switch_level.ALL


def test_a_mode_file_leaves_the_other_inputs_free():
    network = switch_level.Network(circuit(TSPC_STAGE, "D CK OUTB"))
    assert [m.name for m in switch_level.modes_for(network, None, "CK")] == ["D=0", "D=1"]


def test_every_start_state_is_fixed():
    assert switch_level.start_states(5) == switch_level.start_states(5)
    assert switch_level.start_states(3)[0] & 0b11 == 0b10


# the deck as run

def run_deck(tmp_path, **options):
    args = ["klayout", "-b", "-r", str(DECK)]
    options.setdefault("report", str(tmp_path / "out.lyrdb"))
    options.setdefault("text", str(tmp_path / "out.txt"))
    for key, value in options.items():
        args += ["-rd", f"{key}={value}"]
    return subprocess.run(args, capture_output=True, text=True, timeout=300, cwd=tmp_path)


def modes(tmp_path, text):
    folder = tmp_path / "modes"
    (folder / "case").mkdir(parents=True)
    (folder / "case" / "modes.toml").write_text(text)
    return folder


def test_deck_exits_0_when_every_gate_is_driven(tmp_path):
    gds = header_cell(tmp_path, "band")
    folder = modes(tmp_path, '[[mode]]\nname = "on"\ninputs = {EN = 0}\n')
    done = run_deck(tmp_path, gds=gds, template=TEMPLATE, modes=folder)
    assert done.returncode == 0, done.stderr
    assert "floating = 0" in done.stdout and (tmp_path / "out.lyrdb").is_file()


def test_deck_exits_1_on_a_floating_gate(tmp_path):
    # the header's gate has no contact, so nothing drives it
    gds = tmp_path / "gate.gds"
    import transistor_cases

    drawing = transistor_cases.Drawing()
    cell = drawing.cell("case")
    drawing.strip(cell, "p", 300, ["VDD", "", "OUT"], ["$EN", "A"])
    drawing.strip(cell, "n", 300, ["OUT", "VSS"], ["A"])
    drawing.box(cell, "NWell", 0, 1300, transistor_cases.WIDTH, 3360)
    drawing.write(gds)
    done = run_deck(tmp_path, gds=gds, template=TEMPLATE)
    assert done.returncode == 1, done.stderr
    assert "FLOATING" in done.stdout


def test_mode_file_naming_a_pin_the_cell_lacks_exits_2(tmp_path):
    gds = header_cell(tmp_path, "band")
    folder = modes(tmp_path, '[[mode]]\nname = "div2"\ninputs = {MC = 1}\n')
    done = run_deck(tmp_path, gds=gds, template=TEMPLATE, modes=folder)
    assert done.returncode == 2 and "holds MC, which is not an input" in done.stderr


def test_garbled_gds_exits_2(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout")
    done = run_deck(tmp_path, gds=garbled, template=TEMPLATE)
    assert done.returncode == 2 and "cannot be read" in done.stderr


def test_unknown_kit_exits_2(tmp_path):
    done = run_deck(tmp_path, gds=header_cell(tmp_path, "band"), kit="nokit")
    assert done.returncode == 2 and "unknown kit 'nokit'" in done.stderr


# inputs the deck refuses, in process

def refused(tmp_path, match, **options):
    options.setdefault("gds", str(header_cell(tmp_path, "band")))
    with pytest.raises(floating_nodes.DeckError, match=match):
        floating_nodes.run(options)


def test_garbled_mode_file_fails(tmp_path):
    refused(tmp_path, "cannot be read", template=TEMPLATE, modes=modes(tmp_path, "[[mode]\nname = \n"))


def test_mode_file_without_modes_fails(tmp_path):
    refused(tmp_path, "gives no", template=TEMPLATE, modes=modes(tmp_path, 'clock = "CK"\n'))


def test_mode_level_other_than_0_or_1_fails(tmp_path):
    refused(tmp_path, "other than 0 or 1", template=TEMPLATE,
            modes=modes(tmp_path, '[[mode]]\nname = "on"\ninputs = {EN = 2}\n'))


def test_missing_mode_folder_fails(tmp_path):
    refused(tmp_path, "is missing", template=TEMPLATE, modes=str(tmp_path / "none"))


def test_missing_gds_fails(tmp_path):
    refused(tmp_path, "is missing", gds=str(tmp_path / "none.gds"), template=TEMPLATE)


def test_cell_with_no_devices_fails(tmp_path):
    import transistor_cases

    drawing = transistor_cases.Drawing()
    drawing.cell("empty")
    refused(tmp_path, "has no devices", gds=str(drawing.write(tmp_path / "empty.gds")), template=TEMPLATE)


def test_cell_missing_from_the_gds_fails(tmp_path):
    refused(tmp_path, "cell other is not in the GDS", template=TEMPLATE, cells="other")


@pytest.mark.parametrize("name", ["none.toml", "garbled.toml"])
def test_missing_or_garbled_template_fails(tmp_path, name):
    refused(tmp_path, "", template=str(ROOT / "tests" / "cases" / name))


def test_missing_liberty_fails(tmp_path):
    refused(tmp_path, "Liberty .* is missing", kit="ihp-sg13g2", liberty=str(tmp_path / "none.lib"))


def test_clock_that_is_not_an_input_fails():
    network = switch_level.Network(circuit(TSPC_STAGE, "D CK OUTB"))
    with pytest.raises(switch_level.ModeError, match="clock CLK is not an input"):
        switch_level.modes_for(network, None, "CLK")


def test_liberty_clock_pins(tmp_path):
    lib = tmp_path / "case.lib"
    lib.write_text('cell ("a") { pin ("D") { direction : input; } pin ("CLK") { clock : true; } }\n'
                   'cell ("b") { pin ("A") { direction : input; } }\n')
    assert floating_nodes.liberty_clocks([lib]) == {"a": "CLK"}
