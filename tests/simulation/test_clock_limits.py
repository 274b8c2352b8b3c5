import pytest

from yadek import spice
from yadek.benches import crossings, read_columns
from yadek.liberty import parse
from yadek.spice import CORNERS
from yadek.template import ROOT

BUILD = ROOT / "build"
FLOPS = ["yadek_dfftspc_1", "yadek_dffetspc_1"]
LEVEL = 0.1
PUSH_OUT = 1.10


def pin(cell, corner, name):
    # a pin group of the cell in the Liberty just built
    library = parse((BUILD / "lib" / f"yadek_{corner}.lib").read_text())
    group = next(c for c in library[3] if c[0] == "cell" and c[1] == [cell])
    return next(p for p in group[3] if p[0] == "pin" and p[1] == [name])


def ck_pin(cell, corner):
    return pin(cell, corner, "CK")


def smallest_load(cell, corner):
    # the first load of the CK to Q delay table, in farads
    timing = next(t for t in pin(cell, corner, "Q")[3] if t[0] == "timing")
    table = next(t for t in timing[3] if t[0] == "cell_rise")
    return float(table[2]["index_2"][0].split(",")[0]) * 1e-12


def max_transition(cell, corner):
    return float(ck_pin(cell, corner)[2]["max_transition"])


def min_pulse_width(cell, corner, level):
    timing = next(t for t in ck_pin(cell, corner)[3] if t[0] == "timing" and t[2].get("timing_type") == "min_pulse_width")
    group = "rise_constraint" if level == "high" else "fall_constraint"
    return float(next(t for t in timing[3] if t[0] == group)[2]["values"][0])


def pwl(name, node, start, changes, edge, vdd):
    # a source at start (0 or 1) that ramps over edge seconds at each change of the bit sequence
    points, level = [(0.0, start * vdd)], start
    for t, bit in changes:
        if bit != level:
            points += [(t, level * vdd), (t + edge, bit * vdd)]
            level = bit
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")\n"


def run(tmp_path, tag, cell, corner, period, slew_ns, low_width, bits, data_at, stop_step, q_load=6e-15,
        qn_load=None):
    # CK from a PULSE source with its low phase low_width long at 50 %, D from the bit sequence changing at
    # data_at after each rising 50 % crossing; returns the rising crossings of CK, and the waveforms of CK
    # and Q, and of QN where qn_load is given
    name = CORNERS[corner]
    vdd = name.vdd
    edge = slew_ns * 1e-9 / 0.6
    first = 1e-9
    high = period - low_width - edge
    rises = [first + edge / 2 + k * period for k in range(len(bits))]
    changes = [(t + data_at - 25e-12 / 0.6, bit) for t, bit in zip(rises, bits[1:])]
    netlist = BUILD / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    deck = spice.header(name, [netlist], f"{cell} {tag}")
    deck += (f"VDD vdd 0 {{vdd}}\nVCK ck 0 PULSE(0 {vdd} {first} {edge} {edge} {high} {period})\n"
             + pwl("D", "d", bits[0], changes, 50e-12 / 0.6, vdd)
             + f"X1 q qn ck d vdd 0 {cell}\nCQ q 0 {q_load}\n"
             + ("" if qn_load is None else f"CQN qn 0 {qn_load}\n"))
    stop = rises[-1] + period - edge / 2
    nodes = "v(ck) v(q)" if qn_load is None else "v(ck) v(q) v(qn)"
    commands = [f"tran {stop_step:.3e} {stop:.6e} 0 {stop_step:.3e}", "set wr_singlescale", f"wrdata wave.txt {nodes}"]
    spice.run(tmp_path / tag, deck + spice.control(commands, []), [], tag)
    columns = read_columns(tmp_path / tag / "wave.txt", 2 if qn_load is None else 3)
    return (rises,) + tuple(columns) + (vdd,)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
@pytest.mark.parametrize("cell", FLOPS)
def test_capture_at_the_maximum_ck_transition_with_d_moving_while_ck_is_high(tmp_path, cell, corner):
    # at the Liberty's maximum CK transition, with a 50 ns period and D changing a quarter period after
    # each rising edge, Q keeps the captured level until the next rising edge, through the slow fall of CK
    slew = max_transition(cell, corner)
    period = 50e-9
    bits = [0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0]
    rises, times, _, q, vdd = run(tmp_path, "max_transition", cell, corner, period, slew, period / 2, bits,
                                  period / 4, 20e-12)
    swing = slew * 1e-9 / 0.6
    wrong = []
    for k in range(1, len(bits)):
        start, end = rises[k] + swing / 2 + 1e-9, (rises[k + 1] if k + 1 < len(rises) else times[-1]) - swing / 2
        window = [v for t, v in zip(times, q) if start < t < end]
        if not window or any(abs(v - bits[k] * vdd) > LEVEL * vdd for v in window):
            wrong.append(k)
    assert not wrong, f"{cell} at {corner}, CK transition {slew} ns: wrong cycles {wrong}"


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
@pytest.mark.parametrize("cell", FLOPS)
def test_outputs_hold_through_a_slow_ck_rise_that_keeps_q(tmp_path, cell, corner):
    # at the Liberty's maximum CK transition, with a 50 ns period, D changing in the middle of CK low and the
    # tables' smallest load on Q and QN, each capture that keeps Q leaves both outputs on their own side of
    # VDD/2 from the start of its CK rise to the start of the next one
    slew = max_transition(cell, corner)
    period = 50e-9
    load = smallest_load(cell, corner)
    bits = [0, 0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 0]
    rises, times, _, q, qn, vdd = run(tmp_path, "keep", cell, corner, period, slew, period / 2, bits,
                                      period * 0.75, 20e-12, q_load=load, qn_load=load)
    half = slew * 1e-9 / 0.6 / 2
    crossed = {}
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            continue
        start, end = rises[k] - half, (rises[k + 1] - half if k + 1 < len(rises) else times[-1])
        window = [(a, b) for t, a, b in zip(times, q, qn) if start <= t <= end]
        assert window, f"no samples in cycle {k}"
        worst_q = max(a for a, _ in window) if bits[k] == 0 else min(a for a, _ in window)
        worst_qn = min(b for _, b in window) if bits[k] == 0 else max(b for _, b in window)
        if (worst_q > vdd / 2) != bool(bits[k]) or (worst_qn > vdd / 2) == bool(bits[k]):
            crossed[k] = (round(worst_q / vdd, 2), round(worst_qn / vdd, 2))
    assert not crossed, (f"{cell} at {corner}, CK transition {slew} ns: Q and QN of keeping captures cross "
                         f"VDD/2 (their worst levels in VDD) {crossed}")


def capture_delays(rises, times, clock, q, vdd, bits):
    # CK to Q of every edge that changes Q, and whether Q is at its rail when CK next starts to rise
    edges = crossings(times, clock, vdd / 2, +1)
    found = {}
    for k in range(1, len(bits)):
        limit = rises[k + 1] - 0.05e-9 if k + 1 < len(rises) else times[-1]
        at_limit = q[min(range(len(times)), key=lambda i: abs(times[i] - limit))]
        settled = abs(at_limit - bits[k] * vdd) < LEVEL * vdd
        if bits[k] != bits[k - 1]:
            edge = next(t for t in edges if t > rises[k] - 0.1e-9)
            change = [t for t in crossings(times, q, vdd / 2, +1 if bits[k] else -1) if edge < t < limit]
            found[k] = (change[0] - edge if change else None, settled)
        elif not settled:
            found[k] = (None, False)
    return found


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
@pytest.mark.parametrize("cell", FLOPS)
@pytest.mark.parametrize("level", ["low", "high"])
def test_clock_to_q_at_the_minimum_pulse_width(tmp_path, cell, corner, level):
    # a 1 ns period with one phase at the Liberty's minimum pulse width and 50 ps edges; D changes in the
    # middle of the other phase. Every capture keeps CK to Q within 10 % of the same edge at 50 % duty,
    # and Q is at its rail before the next rising edge
    width = min_pulse_width(cell, corner, level) * 1e-9
    period = 1e-9
    bits = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1]
    low = width if level == "low" else period - width
    data_at = (period - low) / 2 if level == "low" else period - low / 2
    short = capture_delays(*run(tmp_path, f"pulse_{level}", cell, corner, period, 0.05, low, bits, data_at, 1e-12), bits)
    wide = capture_delays(*run(tmp_path, "reference", cell, corner, period, 0.05, period / 2, bits, period * 0.75
                                if level == "high" else period / 4, 1e-12), bits)
    assert all(delay is not None and settled for delay, settled in wide.values())
    late = {k: (delay, wide[k][0]) for k, (delay, settled) in short.items()
            if delay is None or not settled or delay > PUSH_OUT * wide[k][0]}
    assert not late, f"{cell} at {corner}, CK {level} for {width * 1e12:.1f} ps: late or unsettled captures {late}"
