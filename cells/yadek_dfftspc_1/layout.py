from yadek.layout import gate
from yadek.template import um

SITES = 12
PORTS = "Q QN CK D VDD VSS"

# device widths; the nMOS stay at or under 0.52 and the pMOS at or under 0.80, so the gap holds two lanes
WIDTH = {
    "MN1": 0.30, "MP1": 0.80, "MP2": 0.80,
    "MN2": 0.52, "MN3": 0.52, "MP3": 0.62,
    "MN4": 0.50, "MN5": 0.50, "MP4": 0.80,
    "MN6": 0.52, "MP5": 0.80, "MN7": 0.30, "MP6": 0.62, "MN8": 0.36, "MP7": 0.48,
}

# the nMOS strips share their top edge, so a narrow device's contacts stay clear of the VSS rail
NMOS_TOP = 0.79

# lanes in the gap between the nMOS and pMOS strips
LOWER = 1.05
UPPER = 1.47

# left ends of the stage 2 and 3 strips and of the output strips
MIDDLE = 1.13
OUTPUT = 3.28


def draw(cell):
    w = WIDTH

    def top(columns, net):
        return um(columns[net][0].y1)

    def bottom(columns, net):
        return um(columns[net][0].y0)

    # stage 1 and the clocked pMOS of its stack; the stage 1 nMOS sits 0.1 lower, so that its VSS strap
    # keeps Metal1 spacing below the D pin
    d_n, d_p, ck_p = gate("D", width=w["MN1"]), gate("D", at=0.445), gate("CK", at=0.755)
    _, n1 = cell.strip("n", 0.105, w["MN1"], ["VSS", d_n, "X"], top=NMOS_TOP - 0.10)
    _, p1 = cell.strip("p", 0.105, w["MP1"], ["VDD", d_p, "-", ck_p, "X"])
    cell.join(d_n, d_p)

    # stages 2 and 3; stage 3 has its clocked nMOS next to VSS, beside the clocked nMOS of stage 2
    x_n, ck_n2 = gate("X", width=w["MN2"]), gate("CK", width=w["MN3"])
    ck_n3, y_n = gate("CK", width=w["MN4"]), gate("Y", width=w["MN5"])
    ck_p2, y_p = gate("CK", at=1.78, width=w["MP3"]), gate("Y", at=2.60, width=w["MP4"])
    _, n2 = cell.strip("n", MIDDLE, w["MN2"], ["Y", x_n, "-", ck_n2, "VSS", ck_n3, "-", y_n, "Z"], top=NMOS_TOP)
    _, p2 = cell.strip("p", MIDDLE + 0.31, w["MP4"], ["Y", ck_p2, "VDD", y_p, "Z"])
    cell.join(ck_n2, ck_p2)
    cell.join(y_n, y_p)

    # output stages: Q and QI from Z, QN from QI
    z_n, zi_n, qi_n = gate("Z", width=w["MN6"]), gate("Z", width=w["MN7"]), gate("QI", width=w["MN8"])
    z_p, zi_p, qi_p = gate("Z", width=w["MP5"]), gate("Z", width=w["MP6"]), gate("QI", width=w["MP7"])
    _, n3 = cell.strip("n", OUTPUT, w["MN6"], ["Q", z_n, "VSS", zi_n, "QI"], top=NMOS_TOP)
    _, p3 = cell.strip("p", OUTPUT, w["MP5"], ["Q", z_p, "VDD", zi_p, "QI"])
    _, n4 = cell.strip("n", OUTPUT + 1.53, w["MN8"], ["VSS", qi_n, "QN"], top=NMOS_TOP)
    _, p4 = cell.strip("p", OUTPUT + 1.53, w["MP7"], ["VDD", qi_p, "QN"])
    for lower, upper in ((z_n, z_p), (zi_n, zi_p), (qi_n, qi_p)):
        cell.join(lower, upper)

    # clock in GatPoly: upper bridge from the stage 1 pMOS, lower bridge between the nMOS
    cell.gatpoly(0.755, 1.405, 0.885, um(ck_p.y0))
    cell.lane("CK", UPPER, 0.755, 1.91)
    cell.lane("CK", LOWER, 1.78, 2.42, contacts=[(1.93, "vertical")])
    cell.gatpoly(2.29, NMOS_TOP, 2.42, 1.115)
    cell.pin("CK", (1.85, 0.92, 2.305, 1.18), (2.055, 0.92, 2.265, 1.615), use="clock")

    # D, its contact left of the column to clear the clock bridge
    cell.gate_contact(0.425, UPPER)
    cell.pin("D", (0.135, 0.905, 0.345, 1.615), (0.135, 1.39, 0.555, 1.55))

    # X from both drains to the stage 2 nMOS gate, crossing under Y in GatPoly
    cell.lane("X", LOWER, 0.80, 1.60, contacts=[0.95])
    cell.gatpoly(1.47, NMOS_TOP, 1.60, 1.115)
    cell.metal1(0.685, bottom(n1, "X"), 0.845, 1.13)
    cell.metal1(0.685, 0.97, 1.155, 1.13)
    cell.metal1(0.995, 0.97, 1.155, top(p1, "X"))

    # Y turns right under the stage 2 gate, then passes over the clock pin below the pMOS strip
    cell.metal1(1.20, bottom(n2, "Y"), 1.67, top(n2, "Y"))
    cell.metal1(1.51, bottom(n2, "Y"), 1.67, top(p2, "Y"))
    cell.metal1(1.51, 1.82, 2.64, 1.98)
    cell.metal1(2.48, 1.34, 2.64, 1.98)
    cell.gate_contact(2.56, UPPER, landing="vertical")
    cell.gatpoly(2.41, 1.32, 2.73, 1.62)

    # Z, crossing under Q in GatPoly to both output gates
    cell.metal1(2.84, bottom(n2, "Z"), 3.00, top(p2, "Z"))
    cell.lane("Z", LOWER, 2.91, 4.26, contacts=[(3.06, "vertical")])

    # QI to the QN stage
    cell.metal1(4.37, bottom(n3, "QI"), 4.53, top(p3, "QI"))
    cell.metal1(4.37, 0.97, 5.205, 1.13)
    cell.gate_contact(5.125, LOWER, landing="vertical")

    # Q and QN
    cell.pin("Q", (3.35, bottom(n3, "Q"), 3.51, top(p3, "Q")), (3.35, 0.905, 3.705, 1.615), direction="output")
    cell.pin("QN", (5.39, bottom(n4, "QN"), 5.55, top(p4, "QN")), (5.39, 0.905, 5.625, 1.615), direction="output")

    # supplies; the stage 2 VDD strap starts at its contacts, so that Y passes below it
    for columns, x in ((n1, 0.255), (n2, 2.10), (n3, 3.94), (n4, 4.96)):
        cell.metal1(x - 0.08, 0, x + 0.08, top(columns, "VSS"))
    for columns, x in ((p1, 0.255), (p2, 2.10), (p3, 3.94), (p4, 4.96)):
        cell.metal1(x - 0.08, bottom(columns, "VDD"), x + 0.08, 2.94)
