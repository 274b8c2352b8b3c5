import argparse
import re
import sys
from pathlib import Path

from yadek.template import ROOT, Template, TemplateError, um

COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s+(?:\+\s+SOURCE\s+\S+\s+)?\+\s+(?:PLACED|FIXED)"
                       r"\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)\s*;\s*$")
SPECIAL_NET = re.compile(r"^\s*-\s+(\S+)")
STRAP = re.compile(r"Metal4\s+(\d+)\s+\+\s+SHAPE\s+STRIPE\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)")
RAIL = re.compile(r"Metal1\s+\d+\s+\+\s+SHAPE\s+FOLLOWPIN\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)")
CURRENT = re.compile(r"^([01])\s+(\S+)\s+(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
NETS = ("VDD", "VSS")
MODES = (0, 1)
LIMIT = 0.2e-3


class RailError(Exception):
    pass


def section(text, name, path):
    start = re.search(rf"^\s*{name}\s+\d+\s*;", text, re.M)
    end = re.search(rf"^\s*END\s+{name}\b", text, re.M)
    if not start or not end or end.start() < start.end():
        raise RailError(f"{path} has no {name} section")
    return text[start.end():end.start()]


def read_def(path):
    text = Path(path).read_text()
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise RailError(f"{path} gives no UNITS DISTANCE MICRONS")
    units = float(units.group(1))

    components = {}
    for line in section(text, "COMPONENTS", path).splitlines():
        if not line.strip().startswith("-"):
            continue
        match = COMPONENT.match(line)
        if not match:
            raise RailError(f"{path}: component line '{line.strip()}' does not parse")
        name, master, x, y, orient = match.groups()
        components[name] = (master, int(x) / units, int(y) / units)

    straps, rails, net = {net: [] for net in NETS}, {net: [] for net in NETS}, None
    for line in section(text, "SPECIALNETS", path).splitlines():
        match = SPECIAL_NET.match(line)
        if match:
            net = match.group(1)
        shapes = [("strap", m) for m in STRAP.finditer(line)] + [("rail", m) for m in RAIL.finditer(line)]
        if shapes and net not in NETS:
            raise RailError(f"{path}: a power shape of net {net} is neither VDD nor VSS")
        for kind, match in shapes:
            x1, y1, x2, y2 = (int(value) / units for value in match.groups()[-4:])
            if kind == "strap":
                straps[net].append((x1, min(y1, y2), max(y1, y2)))
            else:
                rails[net].append((y1, min(x1, x2), max(x1, x2)))
    for net in NETS:
        if not rails[net] or not straps[net]:
            raise RailError(f"{path}: net {net} has {len(rails[net])} Metal1 rails and "
                            f"{len(straps[net])} Metal4 straps")
    return components, straps, rails


def lef_widths(folder):
    widths = {}
    for path in Path(folder).glob("*.lef"):
        text = path.read_text()
        for match in re.finditer(r"^MACRO (\S+).*?SIZE ([\d.]+) BY", text, re.S | re.M):
            widths[match.group(1)] = float(match.group(2))
    return widths


def read_currents(path):
    # the output of block.div89.supply: a line "MODE instance uA" for each instance and a total for each mode
    currents = {mode: {} for mode in MODES}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = CURRENT.match(line.strip())
        if not match:
            raise RailError(f"{path} line {number} does not parse: '{line.strip()}'")
        mode, name, value = int(match.group(1)), match.group(2), float(match.group(3))
        if name in currents[mode]:
            raise RailError(f"{path} line {number}: {name} is given twice for MODE = {mode}")
        if value < 0:
            raise RailError(f"{path} line {number}: {name} draws a negative current")
        currents[mode][name] = value * 1e-6
    for mode in MODES:
        currents[mode].pop("total", None)
        if not currents[mode]:
            raise RailError(f"{path} holds no currents for MODE = {mode}")
    if set(currents[0]) != set(currents[1]):
        raise RailError(f"{path}: the two modes list different instances "
                        f"({sorted(set(currents[0]) ^ set(currents[1]))})")
    return currents


def segments(components, widths, straps, rails, currents, net, row_height):
    # every rail of the net, cut at the straps that cross it; each cell's current enters the rail spread
    # evenly over its width, and a segment carries all the current that enters it
    found = []
    for y, left, right in rails[net]:
        cuts = sorted(x for x, bottom, top in straps[net] if bottom <= y <= top and left < x < right)
        edges = [left, *cuts, right]
        for start, end in zip(edges, edges[1:]):
            load = 0.0
            for name, (master, x, row_y) in components.items():
                if name not in currents or not (abs(row_y - y) < 1e-6 or abs(row_y + row_height - y) < 1e-6):
                    continue
                width = widths[master]
                overlap = max(0.0, min(end, x + width) - max(start, x))
                load += currents[name] * overlap / width
            found.append((load, net, y, start, end))
    return found


def measure(def_path, currents_path, lef_folder=ROOT / "lef"):
    # every rail segment of both nets in both modes, the worst first
    components, straps, rails = read_def(def_path)
    currents = read_currents(currents_path)
    widths = lef_widths(lef_folder)
    row_height = um(Template().height)
    for name in currents[0]:
        if name not in components:
            raise RailError(f"{currents_path} gives a current for {name}, which is not a component of {def_path}")
        if components[name][0] not in widths:
            raise RailError(f"no LEF in {lef_folder} gives the width of {components[name][0]}")
    found = []
    for mode in MODES:
        for net in NETS:
            found += [(load, mode, net, y, start, end) for load, net, y, start, end
                      in segments(components, widths, straps, rails, currents[mode], net, row_height)]
    found.sort(key=lambda segment: segment[0], reverse=True)
    return found, straps


def main(argv=None):
    parser = argparse.ArgumentParser(description="current of every Metal1 rail segment between power straps")
    parser.add_argument("--def", dest="def_path", type=Path, default=ROOT / "build" / "block" / "6_final.def")
    parser.add_argument("--currents", type=Path, default=ROOT / "build" / "block" / "supply.txt")
    arguments = parser.parse_args(argv)

    try:
        worst, straps = measure(arguments.def_path, arguments.currents)
    except (RailError, TemplateError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for load, mode, net, y, start, end in worst[:5]:
        print(f"MODE = {mode} {net} rail y = {y:.2f} from x = {start:.2f} to {end:.2f}: {load * 1e3:.4f} mA")
    pitches = sorted({round(b - a, 3) for net in straps for a, b in
                      zip(sorted(x for x, _, _ in straps[net]), sorted(x for x, _, _ in straps[net])[1:])})
    print(f"strap pitch {pitches} um; worst segment {worst[0][0] * 1e3:.4f} mA")
    return 0 if worst[0][0] <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
