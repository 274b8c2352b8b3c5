from pathlib import Path

import pytest

from yadek.benches import (BenchError, expected_after_fall, judge_mode_change, mode_window, sensed_netlist)

CASES = Path(__file__).parent / "cases"
NS = 1e-9


# netlist surgery

def test_header_and_clamp_get_their_sense_sources(tmp_path):
    path = sensed_netlist(CASES / "header_cell.spice", "case", tmp_path)
    lines = path.read_text().splitlines()
    assert "X0 vv_header MC VDD VDD sg13_lv_pmos w=0.6u l=0.13u" in lines
    assert "X3 VSS MC x1_clamp VSS sg13_lv_nmos w=0.3u l=0.13u" in lines
    assert lines.index("VHEADER vv_header vv 0") < lines.index(".ends")
    assert "VCLAMP x1 x1_clamp 0" in lines
    # the data devices on x1 and vv keep their nets
    assert "X4 x1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u" in lines
    assert "X1 n1 Q vv VDD sg13_lv_pmos w=0.6u l=0.13u" in lines


def test_a_cell_without_its_clamp_is_refused(tmp_path):
    text = (CASES / "header_cell.spice").read_text().replace("X3 VSS MC x1 VSS", "X3 VSS Q x1 VSS")
    netlist = tmp_path / "noclamp.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError, match="no clamp"):
        sensed_netlist(netlist, "case", tmp_path)


def test_a_missing_subcircuit_is_refused(tmp_path):
    with pytest.raises(BenchError, match="no header"):
        sensed_netlist(CASES / "header_cell.spice", "other", tmp_path)


# the mode pin's window from Liberty

def test_mode_window_reads_the_falling_constraints():
    assert mode_window(CASES / "mode_window.lib", "case", "MC") == (0.150, -0.090)


@pytest.mark.parametrize("cell, pin", [("case", "DC"), ("nocell", "MC")])
def test_mode_window_of_a_missing_pin_or_cell_fails(cell, pin):
    with pytest.raises(BenchError):
        mode_window(CASES / "mode_window.lib", cell, pin)


def test_mode_window_of_a_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (case) {\n  cell (case) {\n")
    with pytest.raises(BenchError, match="cannot be read"):
        mode_window(garbled, "case", "MC")


# the model around a fall of MC

def test_fall_well_before_an_edge_is_seen_there():
    # from 11 with MC = 1 up to the fall: 11 -> 10 at the first edge, then 00, 01 with MC = 0
    edges = [1.0 * NS, 2.0 * NS, 3.0 * NS]
    assert expected_after_fall((1, 1), 1.5 * NS, edges, 0.1 * NS, 0.05 * NS) == {(0, 0, 1)}


def test_fall_inside_the_window_allows_both_levels():
    edges = [1.0 * NS, 2.0 * NS, 3.0 * NS]
    # 30 ps before the second edge, inside a 100 ps setup: MC may count as 1 or 0 there
    allowed = expected_after_fall((1, 1), 1.97 * NS, edges, 0.1 * NS, 0.05 * NS)
    assert allowed == {(0, 0, 1), (0, 1, 0)}


def test_fall_just_past_the_hold_counts_as_1_at_that_edge():
    edges = [1.0 * NS, 2.0 * NS, 3.0 * NS]
    assert expected_after_fall((1, 1), 2.051 * NS, edges, 0.1 * NS, 0.05 * NS) == {(0, 1, 0)}


def waves(q_edges, cycles=8, period=1 * NS, step=2e-12, delay=100e-12, start=1.2):
    # a clock rising at (k + 1) ns and Q that toggles 100 ps after each edge listed
    times, clock, output = [], [], []
    level, t = start, 0.0
    toggles = [(k + 1) * period + delay for k in q_edges]
    while t < cycles * period:
        phase = (t % period) / period
        times.append(t)
        clock.append(1.2 if t >= period and phase < 0.5 else 0.0)
        level = start if sum(1 for x in toggles if x <= t) % 2 == 0 else 1.2 - start
        output.append(level)
        t += step
    return times, clock, output


def test_a_cell_that_follows_the_model_gives_its_recovery():
    # edges at 1, 2, 3, 4 ns; from 11: Q falls at edge 0, stays at edge 1, rises at edge 2, falls at edge 3
    times, clock, output = waves([0, 2, 3])
    ok, delay = judge_mode_change(times, clock, output, 1.2, (1, 1), 1.5 * NS, 0.1 * NS, 0.05 * NS, 3)
    assert ok
    assert delay == pytest.approx(3.1 * NS - 1.5 * NS, abs=5e-12)


def test_a_cell_that_counts_one_short_is_flagged():
    # Q rises at edge 1, one edge early, as if MC were still 1 there
    times, clock, output = waves([0, 1, 2])
    ok, _ = judge_mode_change(times, clock, output, 1.2, (1, 1), 1.5 * NS, 0.1 * NS, 0.05 * NS, 3)
    assert not ok


def test_a_run_too_short_for_the_judged_edges_fails():
    times, clock, output = waves([0, 2, 3], cycles=3)
    with pytest.raises(BenchError, match="too few clock edges"):
        judge_mode_change(times, clock, output, 1.2, (1, 1), 1.5 * NS, 0.1 * NS, 0.05 * NS, 3)
