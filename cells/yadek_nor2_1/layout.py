from yadek.layout import gate
from yadek.template import um

SITES = 4
PORTS = "Y A B VDD VSS"

# as in yadek_inv_1, the gates beside a signal contact column stop at 0.63 (nMOS) and 0.97 (pMOS), and
# the series pMOS pair shares one width
WIDTH = {"MP1": 0.97, "MP2": 0.97, "MN1": 0.63, "MN2": 0.63}

STRIP = 0.495
CONTACT = 1.26


def draw(cell):
    w = WIDTH

    # parallel nMOS around Y, series pMOS with A next to VDD, both gate columns aligned
    a_n, b_n = gate("A", width=w["MN1"]), gate("B", width=w["MN2"])
    _, n_columns = cell.strip("n", STRIP, w["MN1"], ["VSS", a_n, "Y", b_n, "VSS"])
    a_p = gate("A", width=w["MP1"])
    b_p = gate("B", at=um(b_n.x0), width=w["MP2"])
    _, p_columns = cell.strip("p", STRIP, w["MP1"], ["VDD", a_p, "-", b_p, "Y"])
    cell.join(a_n, a_p)
    cell.join(b_n, b_p)

    # Y: a bar on the third Metal2 track from the nMOS drain up over the pMOS stack, then across to
    # the pMOS drain at the right end
    y_high = p_columns["Y"][0]
    cell.pin("Y", (1.055, 0.455, 1.305, 2.455), (1.055, 2.205, um(y_high.x1), 2.415), direction="output")

    # inputs: each gate contact stands on the far side of its column from the Y bar
    cell.gate_contact(um(a_n.x0) - 0.04, CONTACT, landing="vertical")
    cell.pin("A", (0.135, 0.905, 0.865, 1.615))
    cell.gate_contact(um(b_n.x1) + 0.09, CONTACT, landing="vertical")
    cell.pin("B", (1.535, 0.945, 1.825, 1.615))

    # supplies
    for strap in n_columns["VSS"]:
        cell.metal1(um(strap.x0), 0, um(strap.x1), um(strap.y1))
    for strap in p_columns["VDD"]:
        cell.metal1(um(strap.x0), um(strap.y0), um(strap.x1), um(cell.height))
