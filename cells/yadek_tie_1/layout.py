from yadek.layout import gate
from yadek.template import um

SITES = 3
PORTS = "HI LO VDD VSS"

# the output columns are signal contact columns, so 0.63 (nMOS) and 0.97 (pMOS) at most
WIDTH = {"MP1": 0.97, "MN1": 0.63}

# the two split gates take their contacts at different heights in the gap, each in line with the output
# column it joins; each bridge runs along the pad edge nearer its own strip, so the bridges keep Gat_b
HI_CONTACT = 1.12
LO_CONTACT = 1.45


def draw(cell):
    hi_gate = gate("HI", width=WIDTH["MN1"])
    lo_gate = gate("LO", width=WIDTH["MP1"])
    _, n_columns = cell.strip("n", 0.105, WIDTH["MN1"], ["LO", hi_gate, "VSS"])
    _, p_columns = cell.strip("p", 0.105, WIDTH["MP1"], ["VDD", lo_gate, "HI"])
    lane_width = um(cell.rule("Gat_a"))

    # HI: the nMOS gate reaches right to a contact over the VSS column, joined to the pMOS drain
    vss = n_columns["VSS"][0]
    hi_x = um((vss.x0 + vss.x1) // 2)
    cell.gate_contact(hi_x, HI_CONTACT, landing="vertical")
    pad_low = HI_CONTACT - 0.15
    cell.gatpoly(um(hi_gate.x0), pad_low, hi_x, pad_low + lane_width)
    cell.pin("HI", (0.615, 0.905, 0.845, 2.455), direction="output")

    # LO: the pMOS gate reaches left to a contact over the VDD column, joined to the nMOS drain
    vdd = p_columns["VDD"][0]
    lo_x = um((vdd.x0 + vdd.x1) // 2)
    cell.gate_contact(lo_x, LO_CONTACT, landing="vertical")
    pad_high = LO_CONTACT + 0.15
    cell.gatpoly(lo_x, pad_high - lane_width, um(lo_gate.x1), pad_high)
    cell.pin("LO", (0.135, 0.455, 0.345, 1.615), direction="output")

    # supplies
    for strap in n_columns["VSS"]:
        cell.metal1(um(strap.x0), 0, um(strap.x1), um(strap.y1))
    for strap in p_columns["VDD"]:
        cell.metal1(um(strap.x0), um(strap.y0), um(strap.x1), um(cell.height))
