from yadek.template import um

SITES = 3
PORTS = "VDD VSS"
LEF_CLASS = "CORE WELLTAP"


def ceil_grid(value, grid=0.01):
    return round(-(-round(value * 1000) // round(grid * 1000)) * grid, 3)


def draw(cell):
    t = cell.template
    width = um(cell.width)
    cut = t.rule("Cnt_a")
    enclosure = t.rule("Cnt_c")
    endcap = t.rule("M1_c1")
    clearance = t.rule("pSD_d1")
    tie_height = cut + 2 * enclosure

    # a hole in the pSD band, closed on every side, because a notch open to the top edge
    # leaves pSD necks under pSD.a against a facing tap some sites along
    band_bottom, band_top = um(t.psd.bottom), um(t.psd.top)
    margin = t.tap("band_margin")
    hole_top = band_top - margin
    hole_bottom = hole_top - t.tap("hole_height")
    hole = (margin, width - margin)
    if (hole[1] - hole[0]) * t.tap("hole_height") < t.tap("hole_area"):
        raise ValueError("the pSD hole of the tap cell is smaller than the kit's least enclosed area")
    hints = [(0, band_bottom, width, hole_bottom),
             (0, hole_top, width, band_top),
             (0, hole_bottom, hole[0], hole_top),
             (hole[1], hole_bottom, width, hole_top)]

    # N+ tie in the hole, strapped to the VDD rail
    inset = max(t.tap("tie_inset"), margin + clearance)
    middle = (hole_bottom + hole_top) / 2
    ntie = cell.ntie(inset, middle - tie_height / 2, width - inset, middle + tie_height / 2)
    cell.cont_row(ntie)
    cell.metal1(inset, um(ntie.y0) + enclosure - endcap, width - inset, um(cell.height))

    # P+ tie in its own island above the VSS rail
    island_bottom = ceil_grid(t.tap("island_bottom_spacing") / 2)
    island_inset = t.tap("island_side_inset")
    psd_enclosure = t.rule("pSD_c1")
    ptie_bottom = island_bottom + psd_enclosure
    ptie = cell.ptie(island_inset + psd_enclosure, ptie_bottom,
                     width - island_inset - psd_enclosure, ptie_bottom + tie_height)
    cell.cont_row(ptie)
    cell.metal1(um(ptie.x0), 0, um(ptie.x1), um(ptie.y1) - enclosure + endcap)
    island_top = um(ptie.y1) + psd_enclosure
    hints.append((island_inset, island_bottom, width - island_inset, island_top))

    cell.set_psd(hints)
