from yadek.layout import gate
from yadek.template import um

SITES = 4
PORTS = "Y A B VDD VSS"

# as in yadek_inv_1, the gates beside a signal contact column stop at 0.63 (nMOS) and 0.97 (pMOS), and
# the series nMOS pair shares one width
WIDTH = {"MP1": 0.97, "MP2": 0.97, "MN1": 0.63, "MN2": 0.63}

STRIP = 0.495
CONTACT = 1.26


def draw(cell):
    w = WIDTH

    # parallel pMOS around Y, series nMOS with A next to Y, both gate columns aligned
    b_p, a_p = gate("B", width=w["MP2"]), gate("A", width=w["MP1"])
    _, p_columns = cell.strip("p", STRIP, w["MP1"], ["VDD", b_p, "Y", a_p, "VDD"])
    b_n = gate("B", width=w["MN2"])
    a_n = gate("A", at=um(a_p.x0), width=w["MN1"])
    _, n_columns = cell.strip("n", STRIP, w["MN1"], ["VSS", b_n, "-", a_n, "Y"])
    cell.join(b_n, b_p)
    cell.join(a_n, a_p)

    # Y: a bar on the third Metal2 track from the pMOS drain down over the nMOS stack, then across
    # to the nMOS drain at the right end
    y_low = n_columns["Y"][0]
    cell.pin("Y", (1.055, 0.485, 1.305, 2.455), (1.055, 0.525, um(y_low.x1), 0.735), direction="output")

    # inputs: each gate contact stands on the far side of its column from the Y bar
    cell.gate_contact(um(b_n.x0) - 0.04, CONTACT, landing="vertical")
    cell.pin("B", (0.135, 0.905, 0.865, 1.615))
    cell.gate_contact(um(a_n.x1) + 0.09, CONTACT, landing="vertical")
    cell.pin("A", (1.535, 0.945, 1.825, 1.615))

    # supplies
    for strap in n_columns["VSS"]:
        cell.metal1(um(strap.x0), 0, um(strap.x1), um(strap.y1))
    for strap in p_columns["VDD"]:
        cell.metal1(um(strap.x0), um(strap.y0), um(strap.x1), um(cell.height))
