from yadek.layout import gate
from yadek.template import um

SITES = 3
PORTS = "Y A VDD VSS"

# a signal contact column keeps its Metal1 M1_b clear of the rails only up to 0.63 (nMOS, one cut) and
# 0.97 (pMOS, two cuts), so both devices stop there
WIDTH = {"MN1": 0.63, "MP1": 0.97}

# the strip keeps to the right, so that Y sits on the third Metal2 track and A has the first two
STRIP = 0.525
CONTACT = 1.26


def draw(cell):
    a_n = gate("A", width=WIDTH["MN1"])
    a_p = gate("A", width=WIDTH["MP1"])
    _, n_columns = cell.strip("n", STRIP, WIDTH["MN1"], ["VSS", a_n, "Y"])
    _, p_columns = cell.strip("p", STRIP, WIDTH["MP1"], ["VDD", a_p, "Y"])
    cell.join(a_n, a_p)

    # A: the gate contact stands left of its column, M1_b clear of the Y bar
    cell.gate_contact(um(a_n.x0) - 0.03, CONTACT, landing="vertical")
    cell.pin("A", (0.135, 0.905, 0.865, 1.615))

    # Y: one bar over both drain straps
    cell.pin("Y", (1.095, 0.455, 1.305, 2.455), direction="output")

    # supplies
    for strap in n_columns["VSS"]:
        cell.metal1(um(strap.x0), 0, um(strap.x1), um(strap.y1))
    for strap in p_columns["VDD"]:
        cell.metal1(um(strap.x0), um(strap.y0), um(strap.x1), um(cell.height))
