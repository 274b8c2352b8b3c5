# klayout -b -r decks/header_taps.py -rd gds=A.gds[,B.gds] -rd template=tech/yadek7t.toml
#   or, for a kit's cells: -rd kit=ihp-sg13g2 -rd cells=A,B
#   or, for a placed block: -rd gds=BLOCK.gds -rd block=TOP -rd kit=ihp-sg13g2
#   optional: -rd spice=A.spice,B.spice (net names) -rd report=... -rd text=...
# exit 0: nothing flagged; 1: something flagged; 2: the deck cannot run
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def main():
    from yadek import header_taps
    from yadek.floating_nodes import DeckError

    keys = ("gds", "cells", "block", "template", "kit", "spice", "report", "text")
    options = {key: globals().get(key) for key in keys}
    options["report"] = options["report"] or "build/decks/header_taps.lyrdb"
    options["text"] = options["text"] or "build/decks/header_taps.txt"
    try:
        results, text = header_taps.run(options)
    except DeckError as error:
        print(f"header_taps: cannot run: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 1 if header_taps.counts(results)["UNTAPPED"] else 0


try:
    status = main()
except Exception as error:
    print(f"header_taps: cannot run: {type(error).__name__}: {error}", file=sys.stderr)
    status = 2
sys.exit(status)
