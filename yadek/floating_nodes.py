import re
import tomllib
from pathlib import Path

from yadek import switch_level, transistors
from yadek.pin_access import RULE_TABLES
from yadek.template import Template, TemplateError

KINDS = ("FLOATING", "THREE_STATE")


class DeckError(Exception):
    # the deck cannot run; it exits 2
    pass


def read_modes(path, cell):
    try:
        text = Path(path).read_text()
    except (FileNotFoundError, IsADirectoryError):
        raise DeckError(f"mode file {path} is missing") from None
    try:
        data = tomllib.loads(text)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"mode file {path} cannot be read: {error}") from None
    clock = data.get("clock")
    modes = []
    for entry in data.get("mode", []):
        name, held = entry.get("name"), entry.get("inputs")
        if not isinstance(name, str) or not isinstance(held, dict):
            raise DeckError(f"mode file {path}: every [[mode]] needs a name and an inputs table")
        if any(level not in (0, 1) for level in held.values()):
            raise DeckError(f"mode file {path}: mode {name} holds an input at a level other than 0 or 1")
        modes.append(switch_level.Mode(name, dict(held)))
    if not modes:
        raise DeckError(f"mode file {path} of {cell} gives no [[mode]]")
    if clock is not None and not isinstance(clock, str):
        raise DeckError(f"mode file {path}: clock must name a pin")
    return clock, modes


def liberty_clocks(paths):
    # clock pins of every cell of a Liberty file, for a library without mode files
    clocks = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except (FileNotFoundError, IsADirectoryError):
            raise DeckError(f"Liberty {path} is missing") from None
        cell = pin = None
        pattern = r'\bcell\s*\(\s*"?(\w+)"?\s*\)|\bpin\s*\(\s*"?(\w+)"?\s*\)|\bclock\s*:\s*"?true"?'
        for match in re.finditer(pattern, text):
            if match.group(1):
                cell = match.group(1)
            elif match.group(2):
                pin = match.group(2)
            elif cell and pin:
                clocks[cell] = pin
    return clocks


def kit_of(options):
    if options.get("template"):
        try:
            kit = Template(options["template"]).kit
        except TemplateError as error:
            raise DeckError(str(error)) from None
    else:
        kit = options.get("kit")
        if not kit:
            raise DeckError("give -rd template=... or -rd kit=...")
    kit = options.get("kit") or kit
    if kit not in RULE_TABLES:
        raise DeckError(f"unknown kit '{kit}': the deck knows {', '.join(sorted(RULE_TABLES))}")
    return kit


def split(value):
    return [item for item in (value or "").split(",") if item]


def cells_of(layouts, wanted):
    # (layout, cell) for every cell asked for, or every top cell
    found = {}
    for layout in layouts:
        for cell in layout.each_cell():
            found.setdefault(cell.name, (layout, cell))
    if wanted:
        missing = [name for name in wanted if name not in found]
        if missing:
            raise DeckError(f"cell {', '.join(missing)} is not in the GDS")
        return [(name, *found[name]) for name in wanted]
    tops = []
    for layout in layouts:
        tops += [(cell.name, layout, cell) for cell in layout.top_cells()]
    return sorted(tops, key=lambda item: item[0])


def analyse(options):
    kit_of(options)
    gds = split(options.get("gds"))
    if not gds:
        raise DeckError("give -rd gds=...")
    try:
        layouts = [transistors.read_layout(path) for path in gds]
    except transistors.ExtractionError as error:
        raise DeckError(str(error)) from None
    folder = options.get("modes")
    if folder and not Path(folder).is_dir():
        raise DeckError(f"mode folder {folder} is missing")
    clocks = liberty_clocks(split(options.get("liberty")))
    schematics = transistors.read_schematics(split(options.get("spice")))

    results = []
    for name, layout, cell in cells_of(layouts, split(options.get("cells"))):
        circuit = transistors.extract(layout, cell, keep_geometry=bool(options.get("report")))
        if not circuit.devices:
            raise DeckError(f"cell {name} has no devices")
        network = switch_level.Network(circuit)
        mode_file = Path(folder) / name / "modes.toml" if folder else None
        if mode_file and mode_file.is_file():
            clock, described = read_modes(mode_file, name)
        else:
            clock, described = clocks.get(name), None
        try:
            modes = switch_level.modes_for(network, described, clock)
        except switch_level.ModeError as error:
            raise DeckError(f"{mode_file or name}: {error}") from None
        names = transistors.schematic_names(circuit, schematics)
        findings = []
        for mode in modes:
            run = switch_level.simulate(network, mode)
            findings += switch_level.judge(network, mode, run)
        for finding in findings:
            finding.net = names.get(finding.net, finding.net)
        results.append({"cell": name, "circuit": circuit, "names": names, "modes": modes, "findings": findings,
                        "devices": len(circuit.devices)})
    return results


def counts(results):
    found = {kind: 0 for kind in KINDS}
    for cell in results:
        for finding in cell["findings"]:
            found[finding.kind] += 1
    return found


def text_report(results, title):
    lines = [f"# {title}"]
    for cell in results:
        lines.append(f"{cell['cell']} devices={cell['devices']} modes={len(cell['modes'])}")
        for f in cell["findings"]:
            lines.append(f"{f.cell} {f.mode.replace(' ', ',')} {f.net} {f.kind} start={f.start} cycle={f.cycle}")
    for kind, count in counts(results).items():
        lines.append(f"{kind.lower()} = {count}")
    return "\n".join(lines) + "\n"


def report_database(results, path, title):
    import klayout.db as db
    import klayout.rdb as rdb

    database = rdb.ReportDatabase(title)
    database.top_cell_name = results[0]["cell"] if len(results) == 1 else "library"
    categories = {kind: database.create_category(kind) for kind in KINDS}
    categories["FLOATING"].description = ("a node that no phase of some judged cycle joins to VDD or VSS, "
                                          "driving a gate of a powered device")
    categories["THREE_STATE"].description = "an output that some judged cycle leaves off both supplies"
    scale = db.CplxTrans(0.001)
    for cell in results:
        cell_item = database.create_cell(cell["cell"])
        reverse = {value: key for key, value in cell["names"].items()}
        for f in cell["findings"]:
            item = database.create_item(cell_item.rdb_id(), categories[f.kind].rdb_id())
            shapes = cell["circuit"].shapes.get(reverse.get(f.net, f.net))
            if shapes is not None:
                for polygon in shapes.each():
                    item.add_value(scale * polygon)
            item.add_value(f"{f.net} in mode {f.mode}: off both supplies for the whole of cycle {f.cycle} "
                           f"from start state {f.start}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    database.save(str(path))


def run(options):
    # options: gds, cells, template or kit, modes (folder of NAME/modes.toml), liberty, spice, report, text
    results = analyse(options)
    layouts = [Path(path).name for path in split(options.get("gds"))]
    title = f"floating nodes of {layouts[0] if len(layouts) == 1 else f'{len(layouts)} layouts'}"
    text = text_report(results, title)
    if options.get("text"):
        Path(options["text"]).parent.mkdir(parents=True, exist_ok=True)
        Path(options["text"]).write_text(text)
    if options.get("report"):
        report_database(results, options["report"], title)
    return results, text
