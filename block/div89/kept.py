import argparse
import re
import sys
from pathlib import Path

INSTANCE = re.compile(r"^\s*(yadek_\w+)\s+\\?(\S+)\s*\(", re.M)


class NetlistError(Exception):
    pass


def instances(path):
    found = {}
    for cell, name in INSTANCE.findall(Path(path).read_text()):
        if cell in ("yadek_tap_1", "yadek_fill_1"):
            continue
        if name in found:
            raise NetlistError(f"{path} holds instance {name} twice")
        found[name] = cell
    if not found:
        raise NetlistError(f"{path} holds no yadek instance")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="instances of the final netlist against the written netlist")
    parser.add_argument("written", type=Path)
    parser.add_argument("final", type=Path)
    arguments = parser.parse_args(argv)

    try:
        expected, found = instances(arguments.written), instances(arguments.final)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    missing = sorted(set(expected) - set(found))
    added = sorted(set(found) - set(expected))
    changed = sorted(name for name in set(expected) & set(found) if expected[name] != found[name])
    for label, names in (("missing", missing), ("added", added), ("changed", changed)):
        for name in names:
            print(f"{label}: {name} ({expected.get(name) or found.get(name)})")
    print(f"{len(expected)} instances written, {len(found)} in the final netlist")
    return 1 if missing or added or changed else 0


if __name__ == "__main__":
    sys.exit(main())
