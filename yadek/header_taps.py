import math
from dataclasses import dataclass
from pathlib import Path

from yadek import transistors
from yadek.floating_nodes import DeckError, cells_of, kit_of, split
from yadek.template import Template, TemplateError, load_rules
from yadek.pin_access import RULE_TABLES


@dataclass
class Header:
    cell: str
    kind: str
    gate: str
    rail: str
    box: tuple
    well: str
    tie: str
    untapped: bool


def headers_of(circuit):
    # a pMOS from VDD or an nMOS from VSS whose other end is an inner net that feeds other devices
    gates, pins = circuit.gates(), set(circuit.labels)
    found = []
    for device in circuit.devices:
        supply = "VDD" if device.kind == transistors.PMOS else "VSS"
        if supply not in device.ends:
            continue
        rail = device.ends[1] if device.ends[0] == supply else device.ends[0]
        if rail in transistors.SUPPLIES or rail in gates or rail in pins:
            continue
        if any(other is not device and rail in other.ends for other in circuit.devices):
            found.append((device, rail))
    return found


def edge_strips(boundary, band):
    import klayout.db as db

    left, _, right, _ = boundary
    bottom, top = band
    return [db.Box(left, bottom, left + 1, top), db.Box(right - 1, bottom, right, top)]


def box_distance(a, b):
    dx = max(0, a.left - b.right, b.left - a.right)
    dy = max(0, a.bottom - b.top, b.bottom - a.top)
    return math.hypot(dx, dy)


def judge_cell(circuit, device, template):
    # tied in the cell, or part of the row band that reaches a side edge of the cell
    import klayout.db as db

    well = circuit.wells.get(device.bulk)
    if well is None or well.is_empty():
        return "none", True
    ties = circuit.ties.get(device.bulk)
    if ties is not None and not ties.is_empty():
        return "tied in the cell", False
    if template is not None:
        if device.kind == transistors.PMOS:
            band = (template.nwell.bottom, template.height)
        else:
            band = (0, template.nwell.bottom)
        strips = edge_strips(circuit.boundary, band)
        if any((db.Region(strip) - well).is_empty() for strip in strips):
            return "row band", False
    else:
        strips = edge_strips(circuit.boundary, (circuit.boundary[1], circuit.boundary[3]))
        if any(not (db.Region(strip) & well).is_empty() for strip in strips):
            return "row band", False
    return "none", True


def judge_block(circuit, device, limit):
    import klayout.db as db

    ties = circuit.ties.get(device.bulk)
    if ties is None or ties.is_empty():
        return "none", True
    gate = db.Box(*device.box)
    nearest = min(box_distance(gate, tie.bbox()) for tie in ties.each())
    return f"{nearest / 1000:.3f} um", nearest > limit


def analyse(options):
    kit = kit_of(options)
    template = None
    if options.get("template"):
        try:
            template = Template(options["template"])
        except TemplateError as error:
            raise DeckError(str(error)) from None
    table = load_rules(kit, RULE_TABLES[kit])
    limit = round(float(table["LU_a"]) * 1000)
    gds = split(options.get("gds"))
    if not gds:
        raise DeckError("give -rd gds=...")
    try:
        layouts = [transistors.read_layout(path) for path in gds]
    except transistors.ExtractionError as error:
        raise DeckError(str(error)) from None
    schematics = transistors.read_schematics(split(options.get("spice")))
    block = options.get("block")
    wanted = [block] if block else split(options.get("cells"))

    results = []
    for name, layout, cell in cells_of(layouts, wanted):
        circuit = transistors.extract(layout, cell, keep_geometry=True)
        if not circuit.devices:
            raise DeckError(f"cell {name} has no devices")
        names = transistors.schematic_names(circuit, schematics)
        found = []
        for device, rail in headers_of(circuit):
            if block:
                tie, untapped = judge_block(circuit, device, limit)
            else:
                tie, untapped = judge_cell(circuit, device, template)
            kind = "pMOS" if device.kind == transistors.PMOS else "nMOS"
            found.append(Header(name, kind, names.get(device.gate, device.gate), names.get(rail, rail),
                                device.box, device.bulk, tie, untapped))
        results.append({"cell": name, "circuit": circuit, "headers": found, "limit": limit, "block": bool(block)})
    return results


def counts(results):
    return {"UNTAPPED": sum(1 for cell in results for header in cell["headers"] if header.untapped)}


def text_report(results, title):
    lines = [f"# {title}"]
    for cell in results:
        lines.append(f"{cell['cell']} headers={len(cell['headers'])}")
        for h in cell["headers"]:
            x, y = (h.box[0] + h.box[2]) / 2000, (h.box[1] + h.box[3]) / 2000
            lines.append(f"{h.cell} {h.kind} gate={h.gate} rail={h.rail} at=({x:.3f},{y:.3f}) "
                         f"tie={h.tie.replace(' ', '_')}" + (" UNTAPPED" if h.untapped else ""))
    lines.append(f"untapped = {counts(results)['UNTAPPED']}")
    return "\n".join(lines) + "\n"


def report_database(results, path, title):
    import klayout.db as db
    import klayout.rdb as rdb

    database = rdb.ReportDatabase(title)
    database.top_cell_name = results[0]["cell"] if len(results) == 1 else "library"
    header_category = database.create_category("header")
    header_category.description = "a pMOS from VDD or an nMOS from VSS that feeds other devices"
    untapped = database.create_category("UNTAPPED")
    untapped.description = ("the header's well is neither tied in the cell nor part of the row band, "
                            "or in a block lies farther than LU_a from a tie")
    scale = db.CplxTrans(0.001)
    for cell in results:
        cell_item = database.create_cell(cell["cell"])
        for h in cell["headers"]:
            for category in (header_category, untapped) if h.untapped else (header_category,):
                item = database.create_item(cell_item.rdb_id(), category.rdb_id())
                item.add_value(db.DBox(scale * db.Box(*h.box)))
                if category is untapped:
                    for polygon in cell["circuit"].wells.get(h.well, db.Region()).each():
                        item.add_value(scale * polygon)
                item.add_value(f"{h.kind} header on {h.gate} feeding {h.rail}, tie: {h.tie}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    database.save(str(path))


def run(options):
    # options: gds, cells or block, template or kit, spice, report, text
    results = analyse(options)
    layouts = [Path(path).name for path in split(options.get("gds"))]
    title = f"header taps of {layouts[0] if len(layouts) == 1 else f'{len(layouts)} layouts'}"
    text = text_report(results, title)
    if options.get("text"):
        Path(options["text"]).parent.mkdir(parents=True, exist_ok=True)
        Path(options["text"]).write_text(text)
    if options.get("report"):
        report_database(results, options["report"], title)
    return results, text
