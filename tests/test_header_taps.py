import subprocess
import sys
from pathlib import Path

import pytest

from yadek import header_taps
from yadek.floating_nodes import DeckError
from yadek.template import ROOT, Template

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from transistor_cases import HEADER_GATE_RIGHT, block, header_cell  # noqa: E402

TEMPLATE = str(ROOT / "tech" / "yadek7t.toml")
DECK = ROOT / "decks" / "header_taps.py"
LIMIT = round(Template().rule("LU_a") * 1000)


def headers(options):
    results, _ = header_taps.run(options)
    return [h for cell in results for h in cell["headers"]]


# a row cell

@pytest.mark.parametrize("well, tie", [("band", "row band"), ("tied", "tied in the cell")])
def test_header_whose_well_is_tied_is_not_flagged(tmp_path, well, tie):
    found = headers({"gds": str(header_cell(tmp_path, well)), "template": TEMPLATE})
    assert [(h.gate, h.tie, h.untapped) for h in found] == [("EN", tie, False)]


def test_header_in_a_well_island_is_flagged(tmp_path):
    found = headers({"gds": str(header_cell(tmp_path, "island")), "template": TEMPLATE})
    assert [(h.kind, h.gate, h.untapped) for h in found] == [("pMOS", "EN", True)]


def test_stage_output_is_no_header(tmp_path):
    # the pMOS on A drives OUT, a pin, and the nMOS pulls OUT down: neither is a header
    found = headers({"gds": str(header_cell(tmp_path, "band")), "template": TEMPLATE})
    assert [h.gate for h in found] == ["EN"]


# a block: the nearest tie within LU_a

@pytest.mark.parametrize("distance, flagged", [(LIMIT, False), (LIMIT + 5, True)])
def test_tie_at_lu_a_and_5nm_past_it(tmp_path, distance, flagged):
    gds = block(tmp_path, [HEADER_GATE_RIGHT + distance])
    found = headers({"gds": str(gds), "block": "block", "kit": "ihp-sg13g2"})
    assert [h.untapped for h in found] == [flagged]
    assert found[0].tie == f"{distance / 1000:.3f} um"


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_tie_counts_in_either_order(tmp_path, order):
    ties = [HEADER_GATE_RIGHT + LIMIT, HEADER_GATE_RIGHT + 3 * LIMIT][::order]
    found = headers({"gds": str(block(tmp_path, ties)), "block": "block", "kit": "ihp-sg13g2"})
    assert [(h.tie, h.untapped) for h in found] == [(f"{LIMIT / 1000:.3f} um", False)]


def test_block_with_no_tie_is_flagged(tmp_path):
    found = headers({"gds": str(block(tmp_path, [])), "block": "block", "kit": "ihp-sg13g2"})
    assert [(h.tie, h.untapped) for h in found] == [("none", True)]


# the deck as run

def run_deck(tmp_path, **options):
    args = ["klayout", "-b", "-r", str(DECK)]
    options.setdefault("report", str(tmp_path / "out.lyrdb"))
    options.setdefault("text", str(tmp_path / "out.txt"))
    for key, value in options.items():
        args += ["-rd", f"{key}={value}"]
    return subprocess.run(args, capture_output=True, text=True, timeout=300, cwd=tmp_path)


def test_deck_exits_0_on_a_tied_header_and_1_on_an_island(tmp_path):
    done = run_deck(tmp_path, gds=header_cell(tmp_path, "band"), template=TEMPLATE)
    assert done.returncode == 0, done.stderr
    assert "untapped = 0" in done.stdout and (tmp_path / "out.lyrdb").is_file()
    done = run_deck(tmp_path, gds=header_cell(tmp_path, "island"), template=TEMPLATE)
    assert done.returncode == 1
    assert "tie=none UNTAPPED" in done.stdout and "untapped = 1" in done.stdout


def test_garbled_gds_exits_2(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout")
    done = run_deck(tmp_path, gds=garbled, template=TEMPLATE)
    assert done.returncode == 2 and "cannot be read" in done.stderr


def test_unknown_kit_exits_2(tmp_path):
    done = run_deck(tmp_path, gds=header_cell(tmp_path, "band"), kit="nokit")
    assert done.returncode == 2 and "unknown kit 'nokit'" in done.stderr


# inputs the deck refuses, in process

def refused(tmp_path, match, **options):
    options.setdefault("gds", str(header_cell(tmp_path, "band")))
    with pytest.raises(DeckError, match=match):
        header_taps.run(options)


def test_missing_gds_fails(tmp_path):
    refused(tmp_path, "is missing", gds=str(tmp_path / "none.gds"), template=TEMPLATE)


@pytest.mark.parametrize("name", ["none.toml", "garbled.toml"])
def test_missing_or_garbled_template_fails(tmp_path, name):
    refused(tmp_path, "", template=str(ROOT / "tests" / "cases" / name))


def test_missing_block_cell_fails(tmp_path):
    refused(tmp_path, "cell other is not in the GDS", gds=str(block(tmp_path, [])), block="other", kit="ihp-sg13g2")
