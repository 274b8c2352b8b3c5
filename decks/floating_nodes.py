# klayout -b -r decks/floating_nodes.py -rd gds=A.gds[,B.gds] -rd template=tech/yadek7t.toml -rd modes=cells
#   or, for a kit's cells: -rd kit=ihp-sg13g2 -rd liberty=LIB (its clock pins) -rd cells=A,B
#   optional: -rd cells=A,B -rd spice=A.spice,B.spice (net names) -rd report=... -rd text=...
# exit 0: nothing flagged; 1: something flagged; 2: the deck cannot run
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def main():
    from yadek import floating_nodes

    keys = ("gds", "cells", "template", "kit", "modes", "liberty", "spice", "report", "text")
    options = {key: globals().get(key) for key in keys}
    options["report"] = options["report"] or "build/decks/floating_nodes.lyrdb"
    options["text"] = options["text"] or "build/decks/floating_nodes.txt"
    try:
        results, text = floating_nodes.run(options)
    except floating_nodes.DeckError as error:
        print(f"floating_nodes: cannot run: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 1 if floating_nodes.counts(results)["FLOATING"] else 0


try:
    status = main()
except Exception as error:
    print(f"floating_nodes: cannot run: {type(error).__name__}: {error}", file=sys.stderr)
    status = 2
sys.exit(status)
