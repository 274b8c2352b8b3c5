import klayout.db as db

# small transistor layouts for the floating-node and header-tap decks, in nm. Every contacted net carries a
# Metal1 label, and the decks join pads of one name, so no wiring is drawn.
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "text": (8, 25), "pSD": (14, 0),
          "NWell": (31, 0), "boundary": (189, 4)}
WIDTH, HEIGHT = 2880, 2940
DIFFUSION, GATE, CUT, PAD = 400, 130, 160, 260
NMOS_BOTTOM, PMOS_BOTTOM = 300, 1800
DEVICE = 500


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def cell(self, name, width=WIDTH, height=HEIGHT):
        cell = self.layout.create_cell(name)
        cell.shapes(self.layers["boundary"]).insert(db.Box(0, 0, width, height))
        return cell

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layers[layer]).insert(db.Box(x0, y0, x1, y1))

    def pad(self, cell, x, y, net):
        half = CUT // 2
        self.box(cell, "Cont", x - half, y - half, x + half, y + half)
        self.box(cell, "Metal1", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        cell.shapes(self.layers["text"]).insert(db.Text(net, db.Trans(x, y)))

    def strip(self, cell, kind, x, nets, gates):
        # nets: the diffusion nets from left to right ('' for one without contact); gates: the gate nets
        bottom = NMOS_BOTTOM if kind == "n" else PMOS_BOTTOM
        top = bottom + DEVICE
        cursor = x
        for k, net in enumerate(nets):
            if net:
                self.pad(cell, cursor + DIFFUSION // 2, bottom + DEVICE // 2, net)
            cursor += DIFFUSION
            if k < len(gates):
                # the gate reaches a pad beyond the Activ, away from the other strip
                reach = (top + 180, top + 500) if kind == "p" else (bottom - 500, bottom - 180)
                self.box(cell, "GatPoly", cursor, min(bottom - 180, reach[0]), cursor + GATE,
                         max(top + 180, reach[1]))
                centre = cursor + GATE // 2
                pad_y = top + 350 if kind == "p" else bottom - 350
                self.box(cell, "GatPoly", centre - 150, pad_y - 150, centre + 150, pad_y + 150)
                if not gates[k].startswith("$"):
                    self.pad(cell, centre, pad_y, gates[k])
                cursor += GATE
        self.box(cell, "Activ", x, bottom, cursor, top)
        if kind == "p":
            self.box(cell, "pSD", x - 100, bottom - 100, cursor + 100, top + 100)
        return cursor

    def tie(self, cell, x, y, net="VDD"):
        # an N+ tie in the NWell
        self.box(cell, "Activ", x, y, x + 300, y + 300)
        self.pad(cell, x + 150, y + 150, net)

    def write(self, path):
        self.layout.write(str(path))
        return path


def header_cell(folder, well, name="case"):
    # a pMOS header from VDD feeding a second pMOS through the rail V, and an nMOS that pulls OUT down
    drawing = Drawing()
    cell = drawing.cell(name)
    drawing.strip(cell, "p", 300, ["VDD", "", "OUT"], ["EN", "A"])
    drawing.strip(cell, "n", 300, ["OUT", "VSS"], ["A"])
    if well == "band":
        drawing.box(cell, "NWell", 0, 1300, WIDTH, 3360)
    elif well in ("island", "tied"):
        drawing.box(cell, "NWell", 100, 1300, 2300, 2800)
    if well == "tied":
        drawing.tie(cell, 1950, 2350)
    return drawing.write(folder / "case.gds")


def block(folder, ties):
    # a header at the left end of a 60 um NWell strip and N+ ties at the given x positions
    drawing = Drawing()
    cell = drawing.cell("block", width=60000)
    drawing.strip(cell, "p", 300, ["VDD", "", "OUT"], ["EN", "A"])
    drawing.strip(cell, "n", 300, ["OUT", "VSS"], ["A"])
    drawing.box(cell, "NWell", 0, 1300, 60000, 3360)
    for x in ties:
        drawing.tie(cell, x, 1900)
    return drawing.write(folder / "block.gds")


# the header's gate spans x = 700 to 830, so a tie starting at 830 + d lies d from it
HEADER_GATE_RIGHT = 830
