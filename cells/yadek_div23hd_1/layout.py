from yadek.layout import gate
from yadek.template import Template, um

SITES = 22
PORTS = "Q CK MC VDD VSS"

# MC runs in GatPoly under the nMOS strips from the clamp to a riser beside DFF1, so every nMOS that it
# passes starts 0.58 um up or higher; in a schematic run DFF1 with 0.33 um in stages 2 and 3 divided as
# fast as with the draft's 0.52 um
WIDTH = {
    "MN13": 0.52, "MP11": 0.62,
    "MH": 0.60, "MP1": 0.60, "MP2": 0.60, "MC": 0.30, "MN1": 0.30,
    "MP3": 0.60, "MN2": 0.38, "MN3": 0.38, "MP4": 0.60, "MN4": 0.38, "MN5": 0.38,
    "MP5": 0.60, "MP6": 0.60, "MP7": 0.60, "MP8": 0.60, "MN6": 0.52, "MN7": 0.52, "MN8": 0.52,
    "MP9": 0.62, "MN9": 0.52, "MN10": 0.52, "MP10": 0.62, "MN11": 0.50, "MN12": 0.50,
}

# Z2 runs in GatPoly above the pMOS strips from the riser at the right edge to both Z2 columns, so every
# pMOS ends at 2.35 and its gate keeps Gat_b from the wire
PMOS_TOP = 2.35
TOP_WIRE = (2.71, 2.85)
BOTTOM_WIRE = (0.09, 0.22)
INPUT_TOP = 0.94
RAISED_TOP = 0.96
NMOS_TOP = 0.79

# rows and lanes over the raised nMOS
LOW_ROW = (1.10, 1.26)
HIGH_ROW = (1.44, 1.60)
LOW_LANE = (1.03, 1.16)
CK_BRIDGE = (1.51, 1.64)

# DFF2 stage 1 links and supply cuts
D_ROW = (1.02, 1.18)
N6_LINK = (0.68, 0.84)
N4_LINK = (1.78, 1.94)
VSS_CUT = 0.42
VDD_CUT = 2.20

# CK and MC pins between the flip-flops
PIN_SPAN = (4.315, 5.185)
MC_PIN = (0.945, 1.155)
CK_PIN = (1.365, 1.575)

# strip and riser positions
MC_RISER = 4.47
JUMPER = 4.865
JUMP_LOW = 0.55
DFF2_INPUT = 5.335
DFF2_LATCH = 7.94
Z2_RISER = 10.015

RULES = Template()
LANE = RULES.rule("Gat_a")
LOWER, UPPER = (um(y) for y in RULES.lane_tracks)
POLY_SPACE = RULES.rule("Gat_b")
METAL_SPACE = RULES.rule("M1_b")
CUT = RULES.rule("Cnt_a") / 2
PAD = CUT + RULES.rule("Cnt_d")
LANDING = CUT + RULES.rule("M1_c1")
FIRST_GATE = RULES.rule("Cnt_c") + RULES.rule("Cnt_a") + RULES.rule("Cnt_f")
ONE_CUT = 2 * RULES.rule("Cnt_f") + RULES.rule("Cnt_a")


def mid(band):
    return (band[0] + band[1]) / 2


def centre(shape):
    return um(shape.x0 + shape.x1) / 2


def to_rail(cell, columns, net):
    for strap in columns.get(net, []):
        if net == "VSS":
            cell.metal1(um(strap.x0), 0, um(strap.x1), um(strap.y1))
        else:
            cell.metal1(um(strap.x0), um(strap.y0), um(strap.x1), 2.94)


def reach(cell, strap, y0=None, y1=None):
    low = um(strap.y0) if y0 is None else min(um(strap.y0), y0)
    high = um(strap.y1) if y1 is None else max(um(strap.y1), y1)
    cell.metal1(um(strap.x0), low, um(strap.x1), high)


def rise(cell, g, top):
    cell.gatpoly(um(g.x0), um(g.y1) - 0.01, um(g.x1), top)


def drop(cell, g, bottom):
    cell.gatpoly(um(g.x0), bottom, um(g.x1), um(g.y0) + 0.01)


def draw(cell):
    w = WIDTH

    # output inverter and DFF1 stage 1
    z2_n, mc_n, q_n = gate("Z2", width=w["MN13"]), gate("MC", width=w["MC"]), gate("Q", width=w["MN1"])
    _, input1_n = cell.strip("n", 0.105, 0.30, ["Q", z2_n, "VSS", mc_n, "X1", q_n, "VSS"], top=INPUT_TOP)
    z2_p, mc_p = gate("Z2", width=w["MP11"]), gate("MC", width=w["MH"])
    q_p, ck_a = gate("Q", at=um(q_n.x0), width=w["MP1"]), gate("CK", width=w["MP2"])
    _, input1_p = cell.strip("p", 0.105, 0.60, ["Q", z2_p, "VDD", mc_p, "-", q_p, "-", ck_a, "X1"], top=PMOS_TOP)
    for lower, upper in ((z2_n, z2_p), (mc_n, mc_p), (q_n, q_p)):
        cell.join(lower, upper)
    x1_low, x1_high = input1_n["X1"][0], input1_p["X1"][0]

    # DFF1 stages 2 and 3
    dff1_latch = centre(x1_high) + CUT + METAL_SPACE - RULES.rule("Cnt_c")
    x1_n, ck3_n = gate("X1", width=w["MN2"]), gate("CK", width=w["MN3"])
    ck4_n, y1_n = gate("CK", width=w["MN4"]), gate("Y1", width=w["MN5"])
    items = ["Y1", x1_n, "-", ck3_n, "VSS", ck4_n, "-", y1_n, "Q1B"]
    _, latch1_n = cell.strip("n", dff1_latch, 0.38, items, top=RAISED_TOP)
    ck3_p, y1_p = gate("CK", at=um(ck3_n.x0), width=w["MP3"]), gate("Y1", at=um(y1_n.x0), width=w["MP4"])
    _, latch1_p = cell.strip("p", um(ck3_n.x0) - FIRST_GATE, 0.60, ["Y1", ck3_p, "VDD", y1_p, "Q1B"], top=PMOS_TOP)
    cell.join(ck3_n, ck3_p)
    cell.join(y1_n, y1_p)

    # DFF2 stage 1
    start = DFF2_INPUT
    mc_at, z2_at = start + FIRST_GATE + LANE + ONE_CUT, start + FIRST_GATE + 2 * LANE + 2 * ONE_CUT
    q1b_n, mc2_n = gate("Q1B", width=w["MN7"]), gate("MC", at=mc_at, width=w["MN8"])
    z2_dn = gate("Z2", at=z2_at, width=w["MN6"])
    _, input2_n = cell.strip("n", start, 0.52, ["n6", q1b_n, "-", mc2_n, "n6", z2_dn, "X2"], top=NMOS_TOP)
    q1b_p, mc2_p = gate("Q1B", width=w["MP7"]), gate("MC", at=mc_at, width=w["MP6"])
    z2_dp = gate("Z2", at=z2_at, width=w["MP5"])
    ck_d = gate("CK", at=z2_at + LANE + ONE_CUT + 0.05, width=w["MP8"])
    items = ["n4", q1b_p, "-", mc2_p, "-", z2_dp, "n4", ck_d, "X2"]
    _, input2_p = cell.strip("p", start, 0.60, items, top=PMOS_TOP)
    for lower, upper in ((q1b_n, q1b_p), (mc2_n, mc2_p), (z2_dn, z2_dp)):
        cell.join(lower, upper)

    # DFF2 stages 2 and 3
    x2_n, ck10_n = gate("X2", width=w["MN9"]), gate("CK", width=w["MN10"])
    ck12_n, y2_n = gate("CK", width=w["MN12"]), gate("Y2", width=w["MN11"])
    items = ["Y2", x2_n, "-", ck10_n, "VSS", ck12_n, "-", y2_n, "Z2"]
    _, latch2_n = cell.strip("n", DFF2_LATCH, 0.52, items, top=NMOS_TOP)
    ck9_p, y2_p = gate("CK", at=um(ck10_n.x0), width=w["MP9"]), gate("Y2", at=um(y2_n.x0), width=w["MP10"])
    _, latch2_p = cell.strip("p", um(ck10_n.x0) - FIRST_GATE, 0.62, ["Y2", ck9_p, "VDD", y2_p, "Z2"], top=PMOS_TOP)
    cell.join(ck10_n, ck9_p)
    cell.join(y2_n, y2_p)

    # supplies
    for columns in (input1_n, latch1_n, latch2_n):
        to_rail(cell, columns, "VSS")
    for columns in (input1_p, latch1_p, latch2_p):
        to_rail(cell, columns, "VDD")
    vss = (um(q1b_n.x1) + um(mc2_n.x0)) / 2
    cell.cont(vss, VSS_CUT)
    cell.metal1(vss - LANDING, 0, vss + LANDING, VSS_CUT + CUT)
    vdd = (um(mc2_p.x1) + um(z2_dp.x0)) / 2
    cell.cont(vdd, VDD_CUT)
    cell.metal1(vdd - LANDING, VDD_CUT - CUT, vdd + LANDING, 2.94)

    # Q to its column
    q_low, q_high = input1_n["Q"][0], input1_p["Q"][0]
    q_pad = um(ck_a.x0) - POLY_SPACE - PAD
    cell.gate_contact(q_pad, mid(HIGH_ROW))
    cell.metal1(um(q_low.x0), HIGH_ROW[0], q_pad + LANDING, HIGH_ROW[1])
    cell.pin("Q", (0.135, um(q_low.y0), 0.345, um(q_high.y1)), direction="output")

    # X1 to the stage 2 gate
    x1_pad = centre(x1_high)
    reach(cell, x1_low, y1=LOW_ROW[1])
    reach(cell, x1_high, y0=LOW_ROW[0])
    cell.metal1(um(x1_low.x0), LOW_ROW[0], um(x1_high.x1), LOW_ROW[1])
    cell.gate_contact(x1_pad, mid(LOW_ROW), landing="vertical")
    cell.gatpoly(x1_pad - PAD, LOW_LANE[0], um(x1_n.x1), LOW_LANE[1])
    rise(cell, x1_n, LOW_LANE[1])

    # CK within DFF1
    y1_low, y1_high = latch1_n["Y1"][0], latch1_p["Y1"][0]
    drop(cell, ck_a, CK_BRIDGE[0])
    cell.gatpoly(um(ck_a.x0), CK_BRIDGE[0], um(ck3_p.x1), CK_BRIDGE[1])
    cell.gatpoly(um(ck3_n.x0), LOW_LANE[0], um(ck4_n.x1), LOW_LANE[1])
    rise(cell, ck4_n, LOW_LANE[1])
    ck_pad = um(y1_high.x1) + METAL_SPACE + LANDING
    cell.gate_contact(ck_pad, mid(HIGH_ROW))

    # Y1 to its column
    reach(cell, y1_low, y1=LOW_ROW[1])
    reach(cell, y1_high, y0=LOW_ROW[0])
    y1_pad = um(ck4_n.x1) + POLY_SPACE + PAD
    cell.gate_contact(y1_pad, mid(LOW_ROW))
    cell.metal1(um(y1_low.x0), LOW_ROW[0], y1_pad + LANDING, LOW_ROW[1])

    # Q1B crosses the gap in a GatPoly jumper beside the strip ends, so that the CK and MC rows pass over it
    q1b_low, q1b_high = latch1_n["Q1B"][0], latch1_p["Q1B"][0]
    jump_high = um(q1b_high.y0 + q1b_high.y1) / 2
    reach(cell, q1b_low, y0=JUMP_LOW - CUT)
    cell.metal1(um(q1b_low.x0), JUMP_LOW - CUT, JUMPER + CUT, JUMP_LOW + CUT)
    cell.metal1(um(q1b_high.x0), jump_high - CUT, JUMPER + CUT, jump_high + CUT)
    cell.gatpoly(JUMPER - LANE / 2, JUMP_LOW, JUMPER + LANE / 2, jump_high)
    cell.gate_contact(JUMPER, JUMP_LOW, landing="vertical")
    cell.gate_contact(JUMPER, jump_high, landing="vertical")
    cell.gatpoly(JUMPER - LANE / 2, LOWER - LANE / 2, um(q1b_n.x1), LOWER + LANE / 2)

    # MC riser, pin and row
    drop(cell, mc_n, BOTTOM_WIRE[0])
    cell.gatpoly(um(mc_n.x0), BOTTOM_WIRE[0], MC_RISER + LANE / 2, BOTTOM_WIRE[1])
    cell.gatpoly(MC_RISER - LANE / 2, BOTTOM_WIRE[0], MC_RISER + LANE / 2, LOWER)
    cell.gate_contact(MC_RISER, LOWER)
    mc_pad = centre(mc2_n)
    cell.gate_contact(mc_pad, mid(D_ROW))
    cell.pin("MC", (MC_RISER - LANDING, MC_PIN[0], PIN_SPAN[1], MC_PIN[1]))
    cell.metal1(PIN_SPAN[1] - 0.2, D_ROW[0], mc_pad + LANDING, D_ROW[1])

    # CK row and pin
    x2_low, x2_high = input2_n["X2"][0], input2_p["X2"][0]
    ck_d_pad = um(x2_high.x0) - METAL_SPACE - LANDING
    cell.gate_contact(ck_d_pad, mid(HIGH_ROW))
    cell.metal1(ck_pad - LANDING, HIGH_ROW[0], ck_d_pad + LANDING, HIGH_ROW[1])
    cell.pin("CK", (PIN_SPAN[0], CK_PIN[0], PIN_SPAN[1], CK_PIN[1]), use="clock")
    drop(cell, ck_d, UPPER - LANE / 2)
    cell.gatpoly(ck_d_pad - PAD, UPPER - LANE / 2, um(ck9_p.x1), UPPER + LANE / 2)

    # n6 and n4 links
    n6_left, n6_mid = input2_n["n6"]
    for strap in (n6_left, n6_mid):
        reach(cell, strap, y1=N6_LINK[1])
    cell.metal1(um(n6_left.x0), N6_LINK[0], um(n6_mid.x1), N6_LINK[1])
    n4_left, n4_mid = input2_p["n4"]
    for strap in (n4_left, n4_mid):
        reach(cell, strap, y0=N4_LINK[0])
    cell.metal1(um(n4_left.x0), N4_LINK[0], um(n4_mid.x1), N4_LINK[1])

    # X2 to the stage 2 gate
    x2_pad = ck_d_pad + 2 * PAD + POLY_SPACE
    x2_pad_y = UPPER - LANE / 2 - POLY_SPACE - PAD
    reach(cell, x2_low, y1=D_ROW[1])
    reach(cell, x2_high, y0=D_ROW[0])
    cell.metal1(um(x2_low.x0), D_ROW[0], x2_pad + LANDING, D_ROW[1])
    cell.gate_contact(x2_pad, x2_pad_y)
    cell.gatpoly(x2_pad - PAD, LOWER - LANE / 2, um(x2_n.x1), LOWER + LANE / 2)
    rise(cell, x2_n, LOWER + LANE / 2)

    # CK to the stage 3 nMOS
    cell.gatpoly(um(ck10_n.x0), LOWER - LANE / 2, um(ck12_n.x1), LOWER + LANE / 2)
    rise(cell, ck12_n, LOWER + LANE / 2)

    # Y2 to its column
    y2_low, y2_high, z2_low, z2_high = latch2_n["Y2"][0], latch2_p["Y2"][0], latch2_n["Z2"][0], latch2_p["Z2"][0]
    y2_pad = um(z2_low.x0) - METAL_SPACE - LANDING
    reach(cell, y2_low, y1=UPPER + CUT)
    reach(cell, y2_high, y0=UPPER - CUT)
    cell.gate_contact(y2_pad, UPPER)
    cell.metal1(um(y2_low.x0), UPPER - CUT, y2_pad + LANDING, UPPER + CUT)

    # Z2 riser and wire
    cell.metal1(um(z2_low.x0), um(z2_low.y0), um(z2_low.x1), um(z2_high.y1))
    cell.metal1(um(z2_low.x0), LOWER - CUT, Z2_RISER + LANDING, LOWER + CUT)
    cell.gate_contact(Z2_RISER, LOWER)
    cell.gatpoly(Z2_RISER - LANE / 2, LOWER, Z2_RISER + LANE / 2, TOP_WIRE[1])
    cell.gatpoly(um(z2_p.x0), TOP_WIRE[0], Z2_RISER + LANE / 2, TOP_WIRE[1])
    for g in (z2_p, z2_dp):
        rise(cell, g, TOP_WIRE[1])
