from yadek.layout import gate
from yadek.template import um

SITES = 12
PORTS = "Q QN CK D VDD VSS"

# device widths; MP1, MP2 and MN4 take the narrowest Activ that holds a contact. MP2 is kept that narrow
# because B then rises late on a slow falling clock edge, while MN4 is still on and would pull C down.
WIDTH = {
    "MN1": 0.52, "MP1": 0.30,
    "MN2": 0.50, "MN3": 0.50, "MP2": 0.30,
    "MN4": 0.30, "MP3": 0.86,
    "MN5": 0.52, "MP4": 0.80, "MN6": 0.42, "MP5": 0.48, "MN7": 0.36, "MP6": 0.48,
}

NMOS_TOP = 0.79

# the narrow pMOS sit below the top of the band, so that their single cuts keep Metal1 clear of the VDD rail.
# MP3, 0.86 wide below that top, ends Cnt_e above the B contact on the upper lane.
PMOS_TOP = 2.55

LOWER = 1.05
UPPER = 1.47

# left end of the output strips
OUTPUT = 3.315


def draw(cell):
    w = WIDTH

    def top(columns, net):
        return um(columns[net][0].y1)

    def bottom(columns, net):
        return um(columns[net][0].y0)

    # stage 1
    d_n, ck1_p = gate("D", width=w["MN1"]), gate("CK", at=0.84, width=w["MP1"])
    _, n1 = cell.strip("n", 0.105, w["MN1"], ["VSS", d_n, "A"], top=NMOS_TOP)
    _, p1 = cell.strip("p", 0.50, w["MP1"], ["VDD", ck1_p, "A"], top=PMOS_TOP)

    # stages 2 and 3; the clocked nMOS flank one VSS column, and MP3 stands over MN4
    a_n, ck2_n = gate("A", at=1.69, width=w["MN2"]), gate("CK", at=2.125, width=w["MN3"])
    ck3_n = gate("CK", at=2.635, width=w["MN4"])
    ck2_p, b_p = gate("CK", at=2.125, width=w["MP2"]), gate("B", at=2.635, width=w["MP3"])
    _, n2 = cell.strip("n", 1.35, w["MN2"], ["B", a_n, "-", ck2_n, "VSS", ck3_n, "C"], top=NMOS_TOP)
    _, p2 = cell.strip("p", 1.785, w["MP2"], [("B", 1.935), ck2_p, "VDD", b_p, "C"], top=PMOS_TOP)
    cell.join(ck2_n, ck2_p)

    # output stages: Q and QI from C, QN from QI
    c_n, ci_n, qi_n = gate("C", width=w["MN5"]), gate("C", width=w["MN6"]), gate("QI", width=w["MN7"])
    c_p, ci_p, qi_p = gate("C", width=w["MP4"]), gate("C", width=w["MP5"]), gate("QI", width=w["MP6"])
    _, n3 = cell.strip("n", OUTPUT, w["MN5"], ["Q", c_n, "VSS", ci_n, "QI"], top=NMOS_TOP)
    _, p3 = cell.strip("p", OUTPUT, w["MP4"], ["Q", c_p, "VDD", ci_p, "QI"])
    _, n4 = cell.strip("n", OUTPUT + 1.53, w["MN7"], ["VSS", qi_n, "QN"], top=NMOS_TOP)
    _, p4 = cell.strip("p", OUTPUT + 1.53, w["MP6"], ["VDD", qi_p, "QN"])
    for lower, upper in ((c_n, c_p), (ci_n, ci_p), (qi_n, qi_p)):
        cell.join(lower, upper)

    # D up to the upper lane
    cell.gatpoly(0.445, um(d_n.y1), 0.575, UPPER)
    cell.gate_contact(0.51, UPPER)
    cell.pin("D", (0.095, 1.365, 0.865, 1.575))

    # A from both drains to the stage 2 nMOS gate, crossing under B in GatPoly
    cell.lane("A", LOWER, 0.80, 1.82, contacts=[0.95])
    cell.gatpoly(1.69, NMOS_TOP, 1.82, 1.115)
    cell.metal1(0.685, bottom(n1, "A"), 0.845, 1.13)
    cell.metal1(0.685, 0.97, 1.24, 1.13)
    cell.metal1(1.08, 0.97, 1.24, top(p1, "A"))

    # clock: the stage 1 pMOS joins the stage 2 column on the upper lane, and the stage 3 nMOS on the lower one
    cell.gatpoly(0.84, 1.405, 0.97, um(ck1_p.y0))
    cell.lane("CK", UPPER, 0.84, 2.255)
    cell.lane("CK", LOWER, 2.125, 2.765, contacts=[(2.16, "vertical")])
    cell.gatpoly(2.635, NMOS_TOP, 2.765, 1.115)
    cell.pin("CK", (2.015, 0.945, 2.305, 1.155), (2.055, 0.945, 2.265, 1.615), use="clock")

    # B passes over the clock pin below the pMOS strip to the MP3 gate
    cell.metal1(1.42, bottom(n2, "B"), 1.58, 1.98)
    cell.metal1(1.42, 1.82, 2.68, 1.98)
    cell.metal1(1.855, 1.82, 2.015, top(p2, "B"))
    cell.metal1(2.52, 1.34, 2.68, 1.98)
    cell.gate_contact(2.60, UPPER, landing="vertical")
    cell.gatpoly(2.45, 1.32, 2.765, 1.62)

    # C, crossing under Q in GatPoly to both output gates
    cell.metal1(2.875, bottom(n2, "C"), 3.035, top(p2, "C"))
    cell.lane("C", LOWER, 2.945, 4.295, contacts=[(3.095, "vertical")])

    # QI to the QN stage
    cell.metal1(4.405, bottom(n3, "QI"), 4.565, top(p3, "QI"))
    cell.metal1(4.405, 0.97, 5.235, 1.13)
    cell.gate_contact(5.155, LOWER, landing="vertical")

    # Q and QN
    cell.pin("Q", (3.385, bottom(n3, "Q"), 3.545, top(p3, "Q")), (3.385, 0.905, 3.705, 1.615), direction="output")
    cell.pin("QN", (5.425, bottom(n4, "QN"), 5.585, top(p4, "QN")), (5.415, 0.905, 5.625, 1.615),
             direction="output")

    # supplies
    for columns, x in ((n1, 0.255), (n2, 2.445), (n3, 3.975), (n4, 4.995)):
        cell.metal1(x - 0.08, 0, x + 0.08, top(columns, "VSS"))
    for columns, x in ((p1, 0.65), (p2, 2.445), (p3, 3.975), (p4, 4.995)):
        cell.metal1(x - 0.08, bottom(columns, "VDD"), x + 0.08, 2.94)
