import json
import math
from pathlib import Path

import pytest

from yadek import spice
from yadek.benches import crossings, divides, lowest_passing, propagation, read_columns
from yadek.characterise import CharacteriseError, clock_driver_check, interpolate, waveform
from yadek.liberty import LibertyError, parse, write_library
from yadek.spice import SimulationError, bisect, parse_results, worst
from yadek.views import ViewError, write_specify

CASES = Path(__file__).parent / "cases"


# bisection

def edge_at(boundary, calls=None):
    def passes(x):
        if calls is not None:
            calls.append(x)
        return x <= boundary
    return passes


@pytest.mark.parametrize("scale", ["linear", "log"])
def test_bisection_edge_just_inside_the_low_end(scale):
    low, high = 1.0, 16.0
    boundary = low * 1.001
    result = bisect(edge_at(boundary), low, high, 8, scale=scale)
    assert low <= result <= boundary


@pytest.mark.parametrize("scale", ["linear", "log"])
def test_bisection_edge_just_inside_the_high_end(scale):
    low, high = 1.0, 16.0
    boundary = high * 0.999
    result = bisect(edge_at(boundary), low, high, 8, scale=scale)
    assert result <= boundary
    step = (high - low) / 2 ** 8 if scale == "linear" else high * (1 - (low / high) ** (1 / 2 ** 8))
    assert boundary - result <= step * 1.01


def test_bisection_finds_a_falling_edge_from_either_end():
    # the passing end may be the high one, as for a setup time searched from a late to an early edge
    result = bisect(lambda x: x >= 0.3, 1.0, -1.0, 8)
    assert 0.3 <= result <= 0.3 + 2.0 / 2 ** 8


def test_bisection_takes_a_fixed_count_of_steps():
    calls = []
    bisect(edge_at(5.0, calls), 1.0, 16.0, 8)
    assert len(calls) == 2 + 8


@pytest.mark.parametrize("passes, state", [(lambda x: True, "passes"), (lambda x: False, "fails")])
def test_bracket_without_a_pass_and_a_fail_is_an_error(passes, state):
    with pytest.raises(SimulationError, match=f"{state} at both ends"):
        bisect(passes, 1.0, 16.0, 8)


# the worst of several figures

@pytest.mark.parametrize("values", [[0.105, 0.128], [0.128, 0.105]])
def test_slowest_delay_in_either_order(values):
    assert worst(values) == 0.128
    assert worst(values, pick=min) == 0.105


def test_worst_of_nothing_or_of_a_garbled_figure_fails():
    with pytest.raises(SimulationError, match="nothing to choose"):
        worst([])
    with pytest.raises(SimulationError, match="not a number"):
        worst([0.1, float("nan")])


# ngspice output

def test_results_are_read_by_name():
    text = "Circuit: * x\ntpd = 8.7e-11 targ= 1 trig= 2\nRESULT tpd 8.76578E-11\nRESULT leak -2.5e-09\n"
    assert parse_results(text, ["tpd", "leak"], "case") == {"tpd": 8.76578e-11, "leak": -2.5e-09}


def test_empty_output_fails():
    with pytest.raises(SimulationError, match="printed no tpd"):
        parse_results("", ["tpd"], "case")


def test_garbled_output_fails():
    with pytest.raises(SimulationError, match="is not a number"):
        parse_results("RESULT tpd 8.7e-1x1\n", ["tpd"], "case")
    with pytest.raises(SimulationError, match="is nan"):
        parse_results("RESULT tpd nan\n", ["tpd"], "case")


@pytest.mark.parametrize("line", ["Error: measure  tpd  :  failed!", "tran simulation(s) aborted",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_ngspice_trouble_is_caught(line):
    assert spice.TROUBLE.search(f"Circuit: * x\n{line}\nRESULT tpd 1e-11\n")


def test_a_warning_is_not_trouble():
    assert not spice.TROUBLE.search("Warning: no error, only a note\n")


def test_ngspice_run_that_fails_names_its_folder(tmp_path):
    deck = "* broken deck\nV1 a 0 1\nR1 a 0 nosuchvalue\n" + spice.control(["op"], ["x"])
    with pytest.raises(SimulationError, match=str(tmp_path / "run")):
        spice.run(tmp_path / "run", deck, ["x"], "case cell at typ")


def test_ngspice_run_reads_its_results(tmp_path):
    deck = "* divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 2k\n" + spice.control(["op", "let vb = v(b)"], ["vb"])
    assert spice.run(tmp_path / "run", deck, ["vb"], "case")["vb"] == pytest.approx(0.8, rel=1e-6)


def test_ngspice_run_takes_one_thread_without_being_told(tmp_path):
    # a deck whose own control block never sets num_threads still runs on one thread
    deck = "* one thread\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho RESULT threads $num_threads\n.endc\n.end\n"
    assert spice.run(tmp_path / "run", deck, ["threads"], "case")["threads"] == 1
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith(spice.spiceinit().read_text())


def test_source_times_must_rise():
    with pytest.raises(SimulationError, match="not rising"):
        spice.ramp("X", "x", [(0.0, 0.0), (2e-9, 1.2), (1e-9, 0.0)])


# stimuli

def test_ramp_20_to_80_percent_is_the_slew():
    text = waveform("A", "a", 0, [(1e-9, 0.06)], 1.2)
    values = [float(v) for v in text.split("PWL(")[1].rstrip(")\n").split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[-1][1] == pytest.approx(1.2)
    assert points[-1][0] - points[-2][0] == pytest.approx(0.1e-9)


def test_edges_closer_than_a_ramp_stop_short_of_the_rail():
    text = waveform("CK", "ck", 0, [(1e-9, 0.06), (1.02e-9, 0.06)], 1.2)
    values = [float(v) for v in text.split("PWL(")[1].rstrip(")\n").split()]
    assert max(values[1::2]) < 1.2
    assert values[-1] == pytest.approx(0.0)


# divide-by-2 judgement on made-up waveforms

def square(period, cycles, delay=0.0, step=1e-12, high=1.2, divide=1):
    times, values = [], []
    t = 0.0
    while t < cycles * period:
        phase = ((t - delay) % (divide * period)) / (divide * period)
        times.append(t)
        values.append(high if t >= delay and phase < 0.5 else 0.0)
        t += step
    return times, values


def test_a_clean_divide_by_2_passes():
    times, clock = square(200e-12, 34)
    _, output = square(200e-12, 34, delay=80e-12, divide=2)
    assert divides(times, clock, output, 1.2, 16, 16)


def test_a_divide_by_3_fails_as_a_divide_by_2():
    times, clock = square(200e-12, 34)
    _, output = square(200e-12, 34, delay=80e-12, divide=3)
    assert not divides(times, clock, output, 1.2, 16, 16)


def test_an_output_short_of_the_rail_fails():
    times, clock = square(200e-12, 34)
    _, output = square(200e-12, 34, delay=80e-12, divide=2, high=1.0)
    assert not divides(times, clock, output, 1.2, 16, 16)


def test_a_stopped_output_fails():
    times, clock = square(200e-12, 34)
    assert not divides(times, clock, [0.0] * len(times), 1.2, 16, 16)


@pytest.mark.parametrize("rise, fall", [(80e-12, 90e-12), (90e-12, 80e-12)])
def test_delays_for_each_output_edge(rise, fall):
    times, clock = square(1e-9, 20, step=1e-12)
    output = []
    for t in times:
        cycle = int(t // 1e-9)
        offset = t - cycle * 1e-9
        level = cycle % 2 == 1
        settled = offset >= (rise if level else fall)
        previous = (cycle - 1) % 2 == 1
        output.append(1.2 if (level if settled else previous) else 0.0)
    delays = propagation(times, clock, output, 1.2, 4)
    assert delays["tplh"] == pytest.approx(rise, abs=2e-12)
    assert delays["tphl"] == pytest.approx(fall, abs=2e-12)


def test_crossings_interpolate():
    assert crossings([0.0, 1.0, 2.0], [0.0, 1.2, 0.0], 0.6, +1) == [0.5]
    assert crossings([0.0, 1.0, 2.0], [0.0, 1.2, 0.0], 0.6, -1) == [1.5]


def test_lowest_frequency_walks_down_to_the_first_failure():
    assert lowest_passing([(20, True), (10, True), (5, False), (2, True)]) == 10
    assert lowest_passing([(20, True), (10, True), (5, True), (2, True)]) == 2
    assert lowest_passing([(20, False), (10, True), (5, True), (2, True)]) == 40


def test_wave_file_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0\n1e-12 0.1\n")
    with pytest.raises(SimulationError, match="2 columns, not 3"):
        read_columns(path, 2)
    path.write_text("0 0 0\n1e-12 x 0.1\n")
    with pytest.raises(SimulationError, match="is not numbers"):
        read_columns(path, 2)
    with pytest.raises(SimulationError, match="was not written"):
        read_columns(tmp_path / "none.txt", 2)


# the clock buffer against the flip-flop's maximum CK transition

def driver_and_flop(transition, max_transition):
    row = [transition * f for f in (0.5, 0.75, 1.0, 1.5, 2.0)]
    driver = {"loads": [0.002, 0.006, 0.012, 0.024, 0.048],
              "outputs": {"X": {"arcs": [{"transition_rise": [row] * 5, "transition_fall": [row] * 5}]}}}
    flop = {"inputs": {"CK": {"rise": 0.003, "fall": 0.003, "max_transition": max_transition}}}
    return driver, flop


def test_clock_buffer_inside_the_maximum_transition():
    driver, flop = driver_and_flop(0.04, 0.05)
    load, slowest = clock_driver_check(driver, flop)
    assert load == pytest.approx(0.012)
    assert slowest == pytest.approx(0.04)


def test_clock_buffer_just_past_the_maximum_transition():
    driver, flop = driver_and_flop(0.04, 0.0399)
    with pytest.raises(CharacteriseError, match="past the flip-flop's maximum CK transition"):
        clock_driver_check(driver, flop)


def test_interpolation_between_and_beyond_the_grid():
    assert interpolate([1, 2, 4], [10, 20, 40], 3) == pytest.approx(30)
    assert interpolate([1, 2, 4], [10, 20, 40], 5) == pytest.approx(50)
    assert interpolate([1, 2, 4], [10, 20, 40], 0.5) == pytest.approx(5)


# Liberty and the Verilog timing written from it

def buffer_results():
    grid = [[0.05 + 0.01 * i + 0.001 * j for j in range(5)] for i in range(5)]
    arc = {"related": "A", "type": "combinational", "sense": "positive_unate", "delay_rise": grid,
           "delay_fall": grid, "transition_rise": grid, "transition_fall": grid, "energy_rise": grid,
           "energy_fall": grid}
    return {"kind": "buffer", "runs": 7, "slews": [0.01, 0.02, 0.04, 0.08, 0.16],
            "loads": [0.002, 0.006, 0.012, 0.024, 0.048], "inputs": {"A": {"rise": 0.005, "fall": 0.0051}},
            "outputs": {"X": {"function": "A", "arcs": [arc]}},
            "leakage": [{"when": "A", "value": 231.0}, {"when": "!A", "value": 342.6}]}


def test_liberty_round_trip():
    text = write_library("typ_1p20V_25C", {"yadek_buf_4": buffer_results()}, {"yadek_buf_4": 11.2896})
    library = parse(text)
    assert library[1] == ["yadek_typ_1p20V_25C"]
    cells = [child for child in library[3] if child[0] == "cell"]
    assert cells[0][1] == ["yadek_buf_4"] and cells[0][2]["area"] == "11.2896"


def test_garbled_liberty_fails():
    with pytest.raises(LibertyError):
        parse("library (x) {\n  cell (y) {\n    area : 1;\n")
    with pytest.raises(LibertyError, match="no library group"):
        parse("cell (y) { area : 1; }")


def test_specify_from_the_typical_table(tmp_path):
    text = write_library("typ_1p20V_25C", {"yadek_buf_4": buffer_results()}, {"yadek_buf_4": 11.2896})
    verilog = tmp_path / "yadek_buf_4.v"
    verilog.write_text("module yadek_buf_4 (X, A);\n  output X;\n  input A;\n  assign X = A;\nendmodule\n")
    written = write_specify(verilog, parse(text))
    assert "(A +=> X) = (0.0720, 0.0720);" in written
    verilog.write_text(written)
    assert write_specify(verilog, parse(text)) == written


def test_specify_replaces_an_empty_block(tmp_path):
    # a model whose block is empty, as the tie cell's is, keeps one block however often it is written
    text = write_library("typ_1p20V_25C", {"yadek_buf_4": buffer_results()}, {"yadek_buf_4": 11.2896})
    verilog = tmp_path / "yadek_buf_4.v"
    verilog.write_text("module yadek_buf_4 (X, A);\n  output X;\n  input A;\n  assign X = A;\n  specify\n  endspecify\nendmodule\n")
    written = write_specify(verilog, parse(text))
    assert written.count("\n  specify\n") == 1 and written.count("endspecify") == 1
    verilog.write_text(written)
    assert write_specify(verilog, parse(text)) == written


def test_specify_for_a_cell_missing_from_the_liberty(tmp_path):
    text = write_library("typ_1p20V_25C", {"yadek_buf_4": buffer_results()}, {"yadek_buf_4": 11.2896})
    verilog = tmp_path / "other.v"
    verilog.write_text("module other (X, A);\nendmodule\n")
    with pytest.raises(ViewError, match="has no cell other"):
        write_specify(verilog, parse(text))


# dividers

from yadek.benches import divides_by, inner_nets, settled_after  # noqa: E402
from yadek.characterise import divider_next, divider_outputs  # noqa: E402


def test_divider_model_counts_by_2_and_3():
    assert divider_outputs((1, 0), [1] * 6) == [1, 0, 1, 0, 1, 0]
    assert divider_outputs((1, 0), [0] * 6) == [0, 1, 0, 0, 1, 0]


def test_divider_model_leaves_the_illegal_state():
    assert divider_next(1, 1, 0) == (1, 0)
    assert divider_next(1, 1, 0, header=True) == (1, 0)


def test_header_model_holds_dff1_at_1_in_divide_by_2():
    assert divider_next(0, 0, 1, header=True) == (1, 1)
    assert divider_next(0, 0, 1) == (0, 1)


@pytest.mark.parametrize("ratio", [2, 3])
def test_a_clean_divider_passes_only_at_its_ratio(ratio):
    times, clock = square(200e-12, 50)
    _, output = square(200e-12, 50, delay=80e-12, divide=ratio)
    assert divides_by(times, clock, output, 1.2, 16, 24, ratio)
    assert not divides_by(times, clock, output, 1.2, 16, 24, 5 - ratio)


def pulses(period, cycles, starts, delay=80e-12, step=1e-12):
    # an output high for one clock period after each clock edge in starts
    times, values, t = [], [], 0.0
    while t < cycles * period:
        times.append(t)
        values.append(1.2 if any(k * period + delay <= t < (k + 1) * period + delay for k in starts) else 0.0)
        t += step
    return times, values


def test_a_divider_that_skips_a_count_fails():
    times, clock = square(200e-12, 50)
    regular = list(range(1, 50, 3))
    _, good = pulses(200e-12, 50, regular)
    _, skipped = pulses(200e-12, 50, [k for k in regular if k < 28] + [k + 1 for k in regular if k >= 28])
    assert divides_by(times, clock, good, 1.2, 16, 24, 3)
    assert not divides_by(times, clock, skipped, 1.2, 16, 24, 3)


def test_start_up_counts_the_edges_before_the_output_settles():
    times, clock = square(200e-12, 30)
    _, divide_by_2 = square(200e-12, 30, delay=80e-12, divide=2)
    _, divide_by_3 = square(200e-12, 30, delay=80e-12, divide=3)
    # divide-by-3 for the first 12 clock periods, then divide-by-2
    output = [a if t < 12 * 200e-12 else b for t, a, b in zip(times, divide_by_3, divide_by_2)]
    edge = settled_after(times, clock, output, 1.2, 2)
    assert 10 <= edge <= 14
    assert settled_after(times, clock, [0.0] * len(times), 1.2, 2) is None


def test_inner_nets_of_a_cell(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt case Q CK DC VDD VSS\nX0 a1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                       "X1 a1 Q VSS VSS sg13_lv_nmos w=1u l=0.13u\nCw0 a1 m2 1f\n.ends\n")
    assert inner_nets(netlist, "case") == ["a1", "m2"]


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_mode_pin_bracket_that_holds_no_fail_is_refused(monkeypatch, kind):
    # the model is followed at both ends of the bracket, so no constraint can be found
    from yadek.characterise import Divider

    cell = Divider("yadek_div23pt_1", "typ_1p20V_25C")
    monkeypatch.setattr(cell, "follows", lambda *args, **kwargs: True)
    with pytest.raises(SimulationError, match="passes at both ends"):
        cell.constraint(kind, "rise")


def test_mode_pin_constraint_from_a_made_up_edge(monkeypatch):
    # a cell that follows the model whenever the mode pin moves 30 ps or more before the judged edge,
    # the third, after two lead-in edges at the longer period from the power-up state
    from yadek.characterise import NS, Divider, full_swing

    cell = Divider("yadek_div23pt_1", "typ_1p20V_25C")
    edge = 0.5 * cell.period + 2 * cell.lead_period + full_swing(cell.clock_slew) / 2

    def follows(clock, mode_start, mode_edges, modes, samples, tag, **kwargs):
        moved = mode_edges[0][0] + full_swing(cell.mode_slew) / 2
        return edge - moved >= 0.030 * NS

    monkeypatch.setattr(cell, "follows", follows)
    assert cell.constraint("setup", "fall") == pytest.approx(0.030, abs=0.003)


@pytest.mark.parametrize("kind, modes", [("setup", [0, 0, 1, 1, 1]), ("hold", [0, 0, 0, 1, 1])])
def test_mode_pin_constraint_runs_from_power_up_at_the_lightest_load(monkeypatch, kind, modes):
    # a runt pulse on Q shows at the lightest load after a clocked lead-in, not from a state set by .ic
    from yadek.characterise import Divider

    cell = Divider("yadek_div23pt_1", "typ_1p20V_25C")
    seen = []

    def follows(clock, mode_start, mode_edges, judged_modes, samples, tag, load=0.006, start=None, **kwargs):
        seen.append((load, start, list(judged_modes), len(clock), len(samples)))
        return len(seen) % 2 == 1

    monkeypatch.setattr(cell, "follows", follows)
    cell.constraint(kind, "rise")
    assert {entry[:3] for entry in [(s[0], s[1], tuple(s[2])) for s in seen]} == {(cell.loads[0], (0, 0), tuple(modes))}
    assert all(s[3] == 10 and s[4] == 5 for s in seen)


def test_setup_with_the_old_level_held_briefly(monkeypatch):
    # the pulse start: the mode pin sits at its new level through the lead-in, returns to its old level in
    # the middle of the low phase before the judged edge, and takes its new level again t before it
    from yadek.characterise import NS, Divider, full_swing

    cell = Divider("yadek_div23pt_1", "typ_1p20V_25C")
    edge = 0.5 * cell.period + 2 * cell.lead_period + full_swing(cell.clock_slew) / 2
    seen = []

    def follows(clock, mode_start, mode_edges, modes, samples, tag, **kwargs):
        seen.append((mode_start, [t + full_swing(cell.mode_slew) / 2 for t, _ in mode_edges], list(modes)))
        return edge - seen[-1][1][-1] >= 0.030 * NS

    monkeypatch.setattr(cell, "follows", follows)
    assert cell.constraint("setup", "fall", "pulse") == pytest.approx(0.030, abs=0.003)
    for mode_start, crossings_, modes in seen:
        assert mode_start == 0 and modes == [0] * 5
        assert crossings_[0] == pytest.approx(edge - cell.lead_period / 4)
    assert cell.starts_of("setup") == ("steady", "pulse") and cell.starts_of("hold") == ("steady",)


def test_gate_arcs_hold_the_other_input_at_its_passing_level():
    from yadek.characterise import Nand2, Nor2

    nand, nor = Nand2("yadek_nand2_1", "typ_1p20V_25C"), Nor2("yadek_nor2_1", "typ_1p20V_25C")
    assert nand.side_nodes("B", "a") == {"A": "side", "B": "a"} and nand.passing == 1
    assert nor.side_nodes("A", "a") == {"A": "a", "B": "side"} and nor.passing == 0
    tasks = [(job.task, job.args) for job in nand.jobs()]
    assert ("table", ("A", 0)) in tasks and ("table", ("B", 4)) in tasks and len(tasks) == 12


def test_gate_leakage_takes_every_input_state(monkeypatch):
    from yadek.characterise import Nor2

    cell = Nor2("yadek_nor2_1", "typ_1p20V_25C")
    seen = {}

    def simulate(task, body, commands, results):
        seen["body"] = body
        return {name: -1e-9 * (k + 1) for k, name in enumerate(results)}

    monkeypatch.setattr(cell, "simulate", simulate)
    states = cell.leakage()
    assert [s["when"] for s in states] == ["!A&!B", "A&!B", "!A&B", "A&B"]
    assert states[3]["value"] == pytest.approx(4e-9 * cell.vdd * 1e12)


@pytest.mark.parametrize("hi, lo", [(1.2, 0.0), (1.0, 0.0), (1.2, 0.2)])
def test_tie_levels_are_checked(monkeypatch, hi, lo):
    from yadek.characterise import Tie

    cell = Tie("yadek_tie_1", "typ_1p20V_25C")
    monkeypatch.setattr(cell, "simulate", lambda *args: {"i0": -1e-12, "hi": hi, "lo": lo})
    if hi > 0.9 * cell.vdd and lo < 0.1 * cell.vdd:
        assert cell.leakage()[0]["value"] == pytest.approx(1.2)
    else:
        with pytest.raises(SimulationError, match="HI at"):
            cell.leakage()


def test_tie_liberty_has_constant_outputs_and_no_when():
    from yadek.characterise import Tie

    cell = Tie("yadek_tie_1", "typ_1p20V_25C")
    data = cell.assemble({("leakage", ()): [{"when": "1", "value": 2.0}]})
    text = write_library("typ_1p20V_25C", {"yadek_tie_1": data}, {"yadek_tie_1": 1.41})
    library = parse(text)
    pins = {p[1][0]: p[2]["function"] for c in library[3] if c[0] == "cell" for p in c[3] if p[0] == "pin"}
    assert pins == {"HI": "1", "LO": "0"}
    assert "when" not in text


# flip-flop clock limits

@pytest.mark.parametrize("low_limit, high_limit", [(5.0, 2.0), (1.0, 5.0), (3.0, 1.5), (1.5, 3.0)])
def test_maximum_transition_holds_with_d_moving_in_either_phase(monkeypatch, low_limit, high_limit):
    # a cell that captures with D moving in CK low up to low_limit ns and in CK high up to high_limit ns
    from yadek.characterise import TspcFlop

    cell = TspcFlop("yadek_dfftspc_1", "typ_1p20V_25C")
    limits = {"low": low_limit, "high": high_limit}
    monkeypatch.setattr(cell, "captures", lambda slew, phase, **kwargs: slew <= limits[phase])
    found = cell.max_transition()
    tightest = min(low_limit, high_limit)
    if tightest >= cell.slew_range[1]:
        assert found == cell.slew_range[1]
    else:
        assert found <= tightest and found == pytest.approx(tightest, rel=0.03)


def clean_captures(vdd=1.2, copies=2):
    # the measures of a search run in which every capture of KEEP_SEQUENCE lands on its rails and stays there
    from yadek.characterise import KEEP_SEQUENCE

    values = {}
    for j in range(copies):
        for k, bit in enumerate(KEEP_SEQUENCE):
            values[f"q{j}_{k}"], values[f"qn{j}_{k}"] = bit * vdd, (1 - bit) * vdd
            if k and bit == KEEP_SEQUENCE[k - 1]:
                for out, level in ((f"q{j}", bit), (f"qn{j}", 1 - bit)):
                    values[f"{out}_{k}_max"] = values[f"{out}_{k}_min"] = level * vdd
    return values


def test_keeping_captures_hold_with_every_output_at_its_rails():
    from yadek.characterise import KEEP_SEQUENCE, captures_hold

    assert [k for k in range(1, len(KEEP_SEQUENCE)) if KEEP_SEQUENCE[k] == KEEP_SEQUENCE[k - 1]] == [1, 3]
    assert captures_hold(clean_captures(), KEEP_SEQUENCE, 2, 1.2)


# a keep of 0 at k = 1 and of 1 at k = 3: each output's worst level just on its own side of VDD/2 passes,
# and just past it fails, in either copy
@pytest.mark.parametrize("copy", [0, 1])
@pytest.mark.parametrize("key, inside, outside", [
    ("q{j}_1_max", 0.599, 0.601), ("qn{j}_1_min", 0.601, 0.599),
    ("q{j}_3_min", 0.601, 0.599), ("qn{j}_3_max", 0.599, 0.601)])
def test_keeping_capture_just_past_half_the_supply_fails(copy, key, inside, outside):
    from yadek.characterise import KEEP_SEQUENCE, captures_hold

    values = clean_captures()
    values[key.format(j=copy)] = inside
    assert captures_hold(values, KEEP_SEQUENCE, 2, 1.2)
    values[key.format(j=copy)] = outside
    assert not captures_hold(values, KEEP_SEQUENCE, 2, 1.2)


@pytest.mark.parametrize("k, out, low, high, holds", [
    (1, "q", 0.0, 0.7, False), (1, "q", 0.55, 0.1, True),
    (1, "qn", 0.5, 1.2, False), (1, "qn", 1.2, 0.7, True),
    (3, "q", 0.5, 1.2, False), (3, "q", 1.2, 0.7, True),
    (3, "qn", 0.0, 0.7, False), (3, "qn", 0.55, 0.1, True)])
def test_keeping_capture_judges_the_extreme_away_from_its_rail(k, out, low, high, holds):
    # min and max of one output, unequal in both orders: only the extreme on the far side of its level counts
    from yadek.characterise import KEEP_SEQUENCE, captures_hold

    values = clean_captures()
    values[f"{out}0_{k}_min"], values[f"{out}0_{k}_max"] = low, high
    assert captures_hold(values, KEEP_SEQUENCE, 2, 1.2) == holds


@pytest.mark.parametrize("key, level", [("q1_2", 1.2 - 0.121), ("qn0_4", 1.2 - 0.121), ("q0_0", 0.121), ("qn1_3", 0.121)])
def test_capture_sampled_just_off_its_rail_after_the_fall_fails(key, level):
    # 10 % of the supply from the rail fails, and just inside passes
    from yadek.characterise import KEEP_SEQUENCE, captures_hold

    values = clean_captures()
    values[key] = level
    assert not captures_hold(values, KEEP_SEQUENCE, 2, 1.2)
    values[key] = level + (0.002 if level > 0.6 else -0.002)
    assert captures_hold(values, KEEP_SEQUENCE, 2, 1.2)


def test_captures_with_a_missing_measure_fail():
    from yadek.characterise import KEEP_SEQUENCE, captures_hold

    values = clean_captures()
    del values["qn1_3_max"]
    with pytest.raises(KeyError):
        captures_hold(values, KEEP_SEQUENCE, 2, 1.2)


def delays_past(reference, bounds, missing_below=0.0):
    # made-up captures: each edge's CK to Q grows as the pulse narrows past its bound, and below
    # missing_below ns the second capture does not settle
    def pulse_delays(level, width, tag):
        if width < missing_below:
            return [reference[0], None]
        return [r * (1.0 + 0.1 * bound / width) for r, bound in zip(reference, bounds)]
    return pulse_delays


@pytest.mark.parametrize("bounds", [(0.080, 0.050), (0.050, 0.080)])
def test_pulse_width_at_a_ten_percent_push_out_of_either_capture(monkeypatch, bounds):
    # the push-out reaches 10 % where the width equals the bound; the later capture sets the width
    from yadek.characterise import PULSE_MARGIN, TspcFlop

    cell = TspcFlop("yadek_dfftspc_1", "typ_1p20V_25C")
    reference = [100e-12, 140e-12]
    made_up = delays_past(reference, bounds)
    monkeypatch.setattr(cell, "pulse_delays", lambda level, width, tag: reference if width == 0.5 else made_up(level, width, tag))
    found = cell.pulse_width("low") / PULSE_MARGIN
    assert found >= max(bounds) and found == pytest.approx(max(bounds), rel=0.03)


def test_pulse_width_just_past_the_push_out_fails(monkeypatch):
    # 10 % passes and 10.1 % fails
    from yadek.characterise import TspcFlop

    cell = TspcFlop("yadek_dfftspc_1", "typ_1p20V_25C")
    reference = [100e-12, 100e-12]
    seen = {}

    def pulse_delays(level, width, tag):
        if width == 0.5:
            return reference
        push = 1.10 if width >= 0.1 else 1.101
        seen[width] = push
        return [r * push for r in reference]

    monkeypatch.setattr(cell, "pulse_delays", pulse_delays)
    from yadek.characterise import PULSE_MARGIN

    found = cell.pulse_width("high") / PULSE_MARGIN
    assert found >= 0.1 and found == pytest.approx(0.1, rel=0.03)


def test_pulse_width_with_an_unsettled_capture_fails_there(monkeypatch):
    from yadek.characterise import PULSE_MARGIN, TspcFlop

    cell = TspcFlop("yadek_dfftspc_1", "typ_1p20V_25C")
    reference = [100e-12, 140e-12]
    made_up = delays_past(reference, (0.02, 0.02), missing_below=0.09)
    monkeypatch.setattr(cell, "pulse_delays", lambda level, width, tag: reference if width == 0.5 else made_up(level, width, tag))
    found = cell.pulse_width("low") / PULSE_MARGIN
    assert found >= 0.09 and found == pytest.approx(0.09, rel=0.03)


def test_pulse_reference_that_does_not_capture_fails(monkeypatch):
    from yadek.characterise import TspcFlop

    cell = TspcFlop("yadek_dfftspc_1", "typ_1p20V_25C")
    monkeypatch.setattr(cell, "pulse_delays", lambda level, width, tag: [100e-12, None])
    with pytest.raises(SimulationError, match="reference run did not capture"):
        cell.pulse_width("low")


def write_pulse_wave(path, times, clock, q, qn):
    path.mkdir(parents=True, exist_ok=True)
    (path / "wave.txt").write_text("".join(f"{t:.6e} {c:.4f} {a:.4f} {b:.4f}\n" for t, c, a, b in zip(times, clock, q, qn)))


@pytest.mark.parametrize("late", [False, True])
def test_pulse_delays_from_a_made_up_waveform(monkeypatch, tmp_path, late):
    # CK rises at 0.2, 1.2, 2.2 and 3.2 ns; Q rises 150 ps after the second edge and falls 200 ps after the
    # third, or, when late, only after CK next rises
    from yadek.characterise import NS, TspcFlop

    cell = TspcFlop("yadek_dfftspc_1", "typ_1p20V_25C")
    monkeypatch.setattr(cell, "folder", lambda task: tmp_path / task)
    vdd = cell.vdd
    edge = 0.05 / 0.6 * NS / 2
    fall_at = 2.2 * NS + edge + (1.05 * NS if late else 0.2 * NS)

    def simulate(tag, body, commands, results):
        times = [k * 1e-12 for k in range(3300)]
        clock = [vdd if any(0 <= t - (0.2 + k) * NS - edge < 0.5 * NS for k in range(4)) else 0.0 for t in times]
        q = [vdd if 1.2 * NS + edge + 0.15 * NS <= t < fall_at else 0.0 for t in times]
        write_pulse_wave(tmp_path / tag, times, clock, q, [vdd - v for v in q])
        return {}

    monkeypatch.setattr(cell, "simulate", simulate)
    rise, fall = cell.pulse_delays("low", 0.5, "made_up")
    assert rise == pytest.approx(0.15 * NS, abs=2e-12)
    assert fall is None if late else fall == pytest.approx(0.2 * NS, abs=2e-12)


def test_pulse_delays_from_a_missing_waveform_fail(monkeypatch, tmp_path):
    from yadek.characterise import TspcFlop

    cell = TspcFlop("yadek_dfftspc_1", "typ_1p20V_25C")
    monkeypatch.setattr(cell, "folder", lambda task: tmp_path / task)
    monkeypatch.setattr(cell, "simulate", lambda *args: {})
    with pytest.raises(SimulationError, match="was not written"):
        cell.pulse_delays("high", 0.1, "missing")


def test_pulse_delays_of_a_pulse_that_never_crosses_half_the_swing(monkeypatch, tmp_path):
    # the low phase is so short that CK stays above 50 %, so neither capturing edge exists
    from yadek.characterise import NS, TspcFlop

    cell = TspcFlop("yadek_dfftspc_1", "typ_1p20V_25C")
    monkeypatch.setattr(cell, "folder", lambda task: tmp_path / task)
    vdd = cell.vdd

    def simulate(tag, body, commands, results):
        times = [k * 1e-12 for k in range(3300)]
        clock = [vdd if t > 0.25 * NS else 0.0 for t in times]
        write_pulse_wave(tmp_path / tag, times, clock, [0.0] * len(times), [vdd] * len(times))
        return {}

    monkeypatch.setattr(cell, "simulate", simulate)
    assert cell.pulse_delays("low", 0.005, "never") == [None, None]


# divider tables and leakage

def made_up_table_run(cell, unfinished=None):
    # every figure of a table run, with Q at the finished level when CK falls but for one measured edge
    def simulate(tag, body, commands, results):
        values = {}
        for name in results:
            if name.startswith("l"):
                level = cell.vdd if name[1:].startswith("rise") else 0.0
                values[name] = (cell.vdd - level) if name[1:] == unfinished else level
            else:
                values[name] = 1e-10
        return values
    return simulate


@pytest.mark.parametrize("unfinished", [None, "fall9", "rise0"])
def test_divider_table_refuses_an_edge_that_ends_after_ck_falls(monkeypatch, unfinished):
    from yadek.characterise import Divider

    cell = Divider("yadek_div23pt_1", "slow_1p08V_125C")
    seen = []
    simulate = made_up_table_run(cell, unfinished)
    monkeypatch.setattr(cell, "simulate", lambda tag, body, commands, results: seen.extend(commands) or simulate(tag, body, commands, results))
    if unfinished is None:
        assert len(cell.table(4)["transition_fall"]) == len(cell.loads)
        # Q is read where CK starts to fall, 2 ns after each judged edge of the 3 ns period
        period = cell.table_high + cell.table_low
        falls = {round(cell.starts(3, period)[k] + cell.table_high, 15) for k in (1, 2)}
        read = {round(float(c.split("at=")[1]), 15) for c in seen if c.startswith("meas tran l")}
        assert read == falls
    else:
        with pytest.raises(SimulationError, match="has not finished its edge"):
            cell.table(4)


def test_divider_table_keeps_ck_high_for_2_ns():
    from yadek.characterise import NS, Divider, HeaderDivider

    assert Divider.table_high == HeaderDivider.table_high == 2 * NS


def made_up_leakage_run(cell, currents, wrong_q=None):
    # Q at the model's level after each stop, and the supply current that currents gives for
    # (CK, mode, rises); wrong_q names one stop whose Q is at the other rail
    def simulate(tag, body, commands, results):
        values = {}
        for j, (ck, mode, rises) in enumerate(cell.leakage_stops()):
            level = cell.state_after(rises, mode)[1]
            if (ck, mode, rises) == wrong_q:
                level = 1 - level
            values[f"q{j}"] = level * cell.vdd
            values[f"i{j}"] = -currents(ck, mode, rises)
        return values
    return simulate


def test_divider_state_after_power_up():
    from yadek.characterise import Divider

    cell = Divider("yadek_div23pt_1", "typ_1p20V_25C")
    assert [cell.state_after(rises, 0) for rises in (6, 7, 8)] == [(0, 0), (0, 1), (1, 0)]
    assert [cell.state_after(rises, 1) for rises in (6, 7, 8)] == [(1, 0), (0, 1), (1, 0)]


@pytest.mark.parametrize("first, third", [(216e-6, 108e-6), (108e-6, 216e-6)])
def test_divider_leakage_averages_the_stops_with_the_same_levels(monkeypatch, first, third):
    # in divide-by-3 the stops after 6 and 8 edges both leave Q low (states 00 and 10), in either order
    from yadek.characterise import Divider

    cell = Divider("yadek_div23pt_1", "typ_1p20V_25C")
    table = {6: first, 7: 40e-6, 8: third}
    currents = lambda ck, mode, rises: table[rises] if ck and not mode else 1e-9
    monkeypatch.setattr(cell, "simulate", made_up_leakage_run(cell, currents))
    states = {s["when"]: s["value"] for s in cell.leakage()}
    assert set(states) == {f"{c}&{m}&{q}" for c in ("CK", "!CK") for m in ("DC", "!DC") for q in ("Q", "!Q")}
    assert states["CK&!DC&!Q"] == pytest.approx((216e-6 + 108e-6) / 2 * cell.vdd * 1e12)
    assert states["CK&!DC&Q"] == pytest.approx(40e-6 * cell.vdd * 1e12)
    assert states["!CK&!DC&Q"] == pytest.approx(1e-9 * cell.vdd * 1e12)


def test_divider_leakage_refuses_a_stop_off_the_model(monkeypatch):
    from yadek.characterise import HeaderDivider

    cell = HeaderDivider("yadek_div23hd_1", "typ_1p20V_25C")
    monkeypatch.setattr(cell, "simulate", made_up_leakage_run(cell, lambda *args: 1e-9, wrong_q=(1, 1, 7)))
    with pytest.raises(SimulationError, match="where the model gives"):
        cell.leakage()


def test_divider_leakage_stops_once_in_each_state_of_divide_by_2():
    from yadek.characterise import Divider

    stops = Divider("yadek_div23pt_1", "typ_1p20V_25C").leakage_stops()
    assert len(stops) == 10
    assert sorted(r for ck, mode, r in stops if ck and mode) == [6, 7]
    assert sorted(r for ck, mode, r in stops if ck and not mode) == [6, 7, 8]


# the dividers' maximum CK transition: Q judged through every cycle

NS = 1e-9
RISES = [0.2 * NS + k * 50 * NS for k in range(6)]
FALLS = [t + 25 * NS for t in RISES]
# divide-by-3 from state 10: Q keeps at the first and the fourth edge
BY_3 = [0, 1, 0, 0, 1, 0]


def made_up_q(expected, first=0, vdd=1.2, extra=(), delay=0.3 * NS, step=0.1 * NS):
    # Q that takes the model's level delay after the start of each rise, over a 50 ps ramp; extra adds
    # (start, end, volts) bumps of a 50 ps ramp up and down to Q
    stop = RISES[-1] + 50 * NS
    times = [k * step for k in range(int(stop / step) + 1)]

    def base(t):
        level = first
        for start, bit in zip(RISES, expected):
            if t >= start + delay + 50e-12:
                level = bit
            elif t > start + delay:
                level = level + (bit - level) * (t - start - delay) / 50e-12
                break
            else:
                break
        return level * vdd

    def bump(t):
        total = 0.0
        for start, end, volts in extra:
            if start <= t <= end:
                total += volts * min(1.0, (t - start) / 50e-12, (end - t) / 50e-12)
        return total

    edges = sorted({t for start in RISES for t in (start + delay, start + delay + 50e-12)}
                   | {t for start, end, _ in extra for t in (start, start + 50e-12, end - 50e-12, end)})
    times = sorted(set(times) | {t for t in edges if 0 <= t <= stop})
    return times, [base(t) + bump(t) for t in times]


def follows(times, q, expected=BY_3, first=0, vdd=1.2):
    from yadek.characterise import q_follows

    return q_follows(times, q, RISES, FALLS, expected, first, vdd, 0.3 * NS)


def test_q_that_follows_the_model_passes():
    from yadek.characterise import divider_outputs

    assert divider_outputs((1, 0), [0] * 6) == BY_3
    assert follows(*made_up_q(BY_3))
    assert follows(*made_up_q([1, 0, 1, 0, 1, 0]), expected=[1, 0, 1, 0, 1, 0])


def test_q_against_another_count_fails():
    assert not follows(*made_up_q([1, 0, 1, 0, 1, 0]))
    assert not follows(*made_up_q(BY_3), expected=[1, 0, 1, 0, 1, 0])


def test_q_that_falls_back_while_ck_is_high_and_rises_again_at_the_fall_fails():
    # the fault of a slow CK edge at 20 MHz: a changing cycle with three edges where the model has one;
    # sampled after the fall, this Q is right
    rise = RISES[1]
    back = [(rise + 4 * NS, FALLS[1] + 0.2 * NS, -1.2)]
    assert not follows(*made_up_q(BY_3, extra=back))


@pytest.mark.parametrize("cycle, inside, outside", [(0, 0.599, 0.601), (3, 0.599, 0.601), (5, 0.599, 0.601)])
def test_pulse_where_the_model_keeps_q_just_past_half_the_supply_fails(cycle, inside, outside):
    # a pulse away from Q's level in the high phase of a cycle that keeps Q low (0 and 3) or after Q has
    # fallen (5), just short of VDD/2 and just past it
    at = RISES[cycle] + 5 * NS
    assert follows(*made_up_q(BY_3, extra=[(at, at + 2 * NS, inside)]))
    assert not follows(*made_up_q(BY_3, extra=[(at, at + 2 * NS, outside)]))


def test_q_edge_just_before_the_fall_starts_passes_and_just_after_fails():
    # every edge of Q comes 50 ps before the start of the fall, or 50 ps after it
    assert follows(*made_up_q(BY_3, delay=25 * NS - 0.1 * NS))
    assert not follows(*made_up_q(BY_3, delay=25 * NS + 0.05 * NS))


@pytest.mark.parametrize("where", ["after_fall", "end_of_cycle"])
def test_q_just_off_its_rail_at_a_sample_fails(where):
    # a dip of Q from its high rail over the sample after the fall of cycle 1, or at the start of rise 2;
    # 10 % of the supply from the rail fails, and just inside passes
    t = FALLS[1] + 0.3 * NS if where == "after_fall" else RISES[2]
    window = (t - 0.2 * NS, t + 0.2 * NS)
    assert not follows(*made_up_q(BY_3, extra=[(*window, -0.121)]))
    assert follows(*made_up_q(BY_3, extra=[(*window, -0.119)]))


def test_q_that_starts_at_the_other_level_fails():
    times, q = made_up_q(BY_3)
    assert not follows(times, [1.2 - v if t < RISES[0] else v for t, v in zip(times, q)])


def test_q_waveform_short_of_the_run_or_garbled_fails():
    from yadek.characterise import q_follows

    times, q = made_up_q(BY_3)
    cut = [t for t in times if t < RISES[-1] + 10 * NS]
    with pytest.raises(SimulationError, match="does not reach"):
        follows(cut, q[:len(cut)])
    with pytest.raises(SimulationError, match="does not reach"):
        follows(times, q[:-1])
    with pytest.raises(SimulationError, match="one fall and one model level"):
        q_follows(times, q, RISES, FALLS, BY_3[:-1], 0, 1.2, 0.3 * NS)
    with pytest.raises(SimulationError):
        follows([], [])


def divider_search_run(cell, tmp_path, monkeypatch, wrong=None):
    # cycles() against made-up waveforms: each copy follows its mode's count, but for copy wrong, whose Q
    # returns to its old level in the high phase of its second cycle
    from yadek.characterise import divider_outputs

    def simulate(tag, body, commands, results):
        columns = []
        for c, mode in enumerate((0, 0, 1, 1)):
            expected = divider_outputs(cell.start, [mode] * cell.edges, cell.header)
            extra = [(RISES[1] + 4 * NS, FALLS[1] + 0.2 * NS, -1.2 if expected[1] else 1.2)] if c == wrong else []
            times, q = made_up_q(expected, extra=extra)
            columns.append(q)
        folder = tmp_path / tag
        folder.mkdir()
        (folder / "wave.txt").write_text("".join(" ".join(f"{v:.9e}" for v in row) + "\n"
                                                 for row in zip(times, *columns)))
        simulate.decks.append(body + "".join(commands))
        return {}

    simulate.decks = []
    monkeypatch.setattr(cell, "simulate", simulate)
    monkeypatch.setattr(cell, "folder", lambda tag: tmp_path / tag)
    return simulate


@pytest.mark.parametrize("wrong", [None, 0, 1, 2, 3])
@pytest.mark.parametrize("name, recipe", [("yadek_div23pt_1", "Divider"), ("yadek_div23hd_1", "HeaderDivider")])
def test_divider_search_run_fails_where_any_copy_fails(tmp_path, monkeypatch, name, recipe, wrong):
    from yadek import characterise

    cell = getattr(characterise, recipe)(name, "typ_1p20V_25C")
    simulate = divider_search_run(cell, tmp_path, monkeypatch, wrong)
    assert cell.cycles(1.0, "check") == (wrong is None)
    deck = simulate.decks[0]
    # both modes, each with the smallest and the largest load of the tables, at a 50 ns period
    assert [line.split()[3] for line in deck.splitlines() if line.startswith("CQ")] == ["0.001p", "0.024p"] * 2
    assert "VM0 m0 0 0" in deck and f"VM1 m1 0 {cell.vdd}" in deck
    assert cell.transition_period == 50 * NS


@pytest.mark.parametrize("limit", [0.7, 2.5, 6.0])
def test_divider_maximum_transition_is_the_slowest_passing_edge(monkeypatch, limit):
    from yadek.characterise import Divider

    cell = Divider("yadek_div23pt_1", "typ_1p20V_25C")
    monkeypatch.setattr(cell, "cycles", lambda slew, tag: slew <= limit)
    found = cell.max_transition()
    if limit >= cell.slew_range[1]:
        assert found == cell.slew_range[1]
    else:
        assert found <= limit and found == pytest.approx(limit, rel=0.03)


@pytest.mark.parametrize("limit", [0.7, 6.0])
def test_maximum_transition_runs_each_transition_once(limit):
    # the slowest edge is tried first and again as the bracket's end; it runs once
    from yadek.characterise import slowest_passing

    tried = []
    found = slowest_passing(lambda slew: tried.append(slew) or slew <= limit, 0.02, 5.0, "made-up search")
    assert len(tried) == len(set(tried))
    assert len(tried) == (1 if limit >= 5.0 else 10)
    assert found == (5.0 if limit >= 5.0 else pytest.approx(limit, rel=0.03))
