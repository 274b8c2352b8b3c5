import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from yadek.template import ROOT

OFFSETS = ("0", "half")
GRIDS = ("0", "half", "orfs")
FLAGS = ("OFF_TRACK", "BLOCKED", "FEW", "CONFLICT")
COMMAND = "make kit-findings"


class FindingsError(Exception):
    pass


def run_deck(gds, lef, techlef, offset, folder):
    text = folder / f"kit_pin_access_{offset}.txt"
    command = ["klayout", "-b", "-r", str(ROOT / "decks" / "pin_access.py"), "-rd", f"gds={gds}", "-rd", f"lef={lef}",
               "-rd", "kit=ihp-sg13g2", "-rd", f"techlef={techlef}", "-rd", f"offset={offset}",
               "-rd", f"report={folder / f'kit_pin_access_{offset}.lyrdb'}", "-rd", f"text={text}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise FindingsError("klayout is not on PATH") from None
    if done.returncode not in (0, 1):
        raise FindingsError(f"the pin-access deck cannot run at offset {offset} (exit {done.returncode}): "
                            f"{done.stderr.strip()}")
    return parse_report(text.read_text(), offset)


def make_tracks(path):
    # the Metal2 (vertical) and Metal1 (horizontal) tracks of an OpenROAD-flow-scripts make_tracks.tcl
    try:
        text = Path(path).read_text()
    except (FileNotFoundError, IsADirectoryError):
        raise FindingsError(f"track script {path} is missing") from None
    tracks = {}
    for layer, body in re.findall(r"^\s*make_tracks\s+(\S+)\s+(.*)$", text, re.M):
        words = body.split()
        tracks[layer] = {words[k].lstrip("-"): float(words[k + 1]) for k in range(0, len(words) - 1, 2)}
    for layer in ("Metal1", "Metal2"):
        if layer not in tracks:
            raise FindingsError(f"track script {path} makes no {layer} tracks")
    return tracks


def run_orfs_grid(gds, lef, tracks, folder):
    # the deck script takes its grid from a template or a technology LEF only, so this grid runs in process
    from yadek import pin_access

    def nm(layer, key):
        return round(tracks[layer][key] * 1000)

    grid = pin_access.Grid(nm("Metal2", "x_offset"), nm("Metal2", "x_pitch"),
                           metal1_offset=nm("Metal1", "y_offset"), metal1_pitch=nm("Metal1", "y_pitch"))
    try:
        rules = pin_access.Rules.from_kit("ihp-sg13g2")
        results = pin_access.analyse([gds], [lef], grid, rules)
    except pin_access.DeckError as error:
        raise FindingsError(f"the pin-access deck cannot run on the OpenROAD tracks: {error}") from None
    text = pin_access.text_report(results, "pin access on the tracks of OpenROAD-flow-scripts")
    (folder / "kit_pin_access_orfs.txt").write_text(text)
    pin_access.report_database(results, rules, folder / "kit_pin_access_orfs.lyrdb", "pin access, OpenROAD tracks")
    return parse_report(text, "orfs")


def run_transistor_deck(deck, options, folder):
    text = folder / f"kit_{deck}.txt"
    command = ["klayout", "-b", "-r", str(ROOT / "decks" / f"{deck}.py"), "-rd", "kit=ihp-sg13g2"]
    for key, value in options.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-rd", f"report={folder / f'kit_{deck}.lyrdb'}", "-rd", f"text={text}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise FindingsError("klayout is not on PATH") from None
    if done.returncode not in (0, 1):
        raise FindingsError(f"the {deck} deck cannot run on the kit (exit {done.returncode}): "
                            f"{done.stderr.strip()}")
    return text.read_text()


def transistor_cells(lef, cdl):
    # the cells of the LEF whose netlist holds a transistor; fillers and the antenna diode have none
    from yadek.transistors import read_schematics

    schematics = read_schematics([cdl])
    names = re.findall(r"^MACRO (\S+)\s*$", Path(lef).read_text(), re.M)
    return [name for name in names if schematics.get(name, ([], set()))[0]]


def parse_floating(text):
    # findings as (cell, mode, net, kind), the count of cells and of modes
    findings, cells, modes = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("#") or (len(words) == 3 and words[1] == "="):
            continue
        if len(words) == 3 and words[1].startswith("devices="):
            cells += 1
            modes += int(words[2].split("=")[1])
        elif len(words) >= 4 and words[3] in ("FLOATING", "THREE_STATE"):
            findings.append((words[0], words[1].replace(",", " "), words[2], words[3]))
        else:
            raise FindingsError(f"floating-node report line '{line}' is not understood")
    return findings, cells, modes


def parse_headers(text):
    # headers as (cell, kind, gate, tie, untapped)
    headers = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("#") or (len(words) == 3 and words[1] == "="):
            continue
        if len(words) == 2 and words[1].startswith("headers="):
            continue
        fields = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        if "gate" not in fields or "tie" not in fields:
            raise FindingsError(f"header-tap report line '{line}' is not understood")
        headers.append((words[0], words[1], fields["gate"], fields["tie"].replace("_", " "), words[-1] == "UNTAPPED"))
    return headers


def parse_report(text, offset):
    # pins as {cell: {pin: (points, flags)}}, cells with CONFLICT, and the closing counts
    pins, conflicts, totals = {}, set(), {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("#"):
            continue
        if len(words) == 3 and words[1] == "=":
            totals[words[0].upper()] = int(words[2])
        elif len(words) == 2 and words[1] == "CONFLICT":
            conflicts.add(words[0])
        elif len(words) >= 4 and words[2].startswith("points=") and words[3].startswith("crossings="):
            flags = words[4:]
            if any(flag not in FLAGS for flag in flags):
                raise FindingsError(f"report at offset {offset}, line {number}: unknown flag in '{line}'")
            pins.setdefault(words[0], {})[words[1]] = (int(words[2].split("=")[1]), flags)
        else:
            raise FindingsError(f"report at offset {offset}, line {number}: '{line}' is not understood")
    if set(totals) != set(FLAGS):
        raise FindingsError(f"report at offset {offset} closes without the counts of {', '.join(FLAGS)}")
    return pins, conflicts, totals


def document(results, cell_count, tracks, floating, headers):
    orfs = f"{tracks['Metal1']['y_pitch']:g} and {tracks['Metal2']['x_pitch']:g}"
    lines = ["Findings of the QA decks on sg13g2_stdcell", "==========================================", "",
             f"This page is written by ``{COMMAND}``, which runs the library's three decks (``doc/decks.rst``) on "
             "the GDS and LEF of the kit's sg13g2_stdcell library under ``$PDK_ROOT``. Findings in the kit are "
             "accepted; the command fails only when a deck cannot run. The page is regenerated rather than "
             "edited: run the command again.", "",
             "Pin access", "----------", "",
             "The pin-access deck runs on three grids. Two take the Metal1 and Metal2 pitches of the kit's "
             "technology LEF (0.42 and 0.48 um), with the tracks at offset 0 and at half a pitch. The third takes "
             "the tracks that the OpenROAD-flow-scripts platform for the kit makes "
             f"(``platforms/ihp-sg13g2/make_tracks.tcl``), Metal1 at a pitch of {orfs.split(' and ')[0]} and "
             f"Metal2 at {orfs.split(' and ')[1]} um, both from offset 0, for a cell placed at the origin of the "
             "tracks. Every Metal1 track inside a cell is a pin track.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - grid", "     - cells", "     - signal pins", "     - pins with no point",
             *[f"     - {flag}" for flag in FLAGS]]
    labels = {"0": "technology LEF, offset 0", "half": "technology LEF, half a pitch",
              "orfs": "OpenROAD-flow-scripts"}
    for grid in GRIDS:
        pins, conflicts, totals = results[grid]
        count = sum(len(p) for p in pins.values())
        empty = sum(1 for cell in pins.values() for points, _ in cell.values() if points == 0)
        lines += [f"   * - {labels[grid]}", f"     - {cell_count}", f"     - {count}", f"     - {empty}",
                  *[f"     - {totals[flag]}" for flag in FLAGS]]
    zero, orfs_pins = results["0"][0], results["orfs"][0]
    total = sum(len(p) for p in zero.values())
    lost = sum(1 for cell in zero for pin, (points, _) in zero[cell].items()
               if points and not orfs_pins.get(cell, {}).get(pin, (0, []))[0])
    gained = sum(1 for cell in zero for pin, (points, _) in zero[cell].items()
                 if not points and orfs_pins.get(cell, {}).get(pin, (0, []))[0])
    lines += ["", f"The platform swaps the technology LEF's pitches: its Metal1 tracks run {orfs.split(' and ')[0]} "
              f"apart and its Metal2 tracks {orfs.split(' and ')[1]}, where the technology LEF gives Metal1 0.42 and "
              "Metal2 0.48, the kit's site width. Because 0.48 is not a multiple of 0.42, the Metal2 tracks fall "
              "0.06 um further into a cell for every site that the cell is placed from the origin, and the Metal1 "
              "tracks shift by 0.06 um for every 3.78 um row. The points below therefore hold for a cell at the "
              "origin (or a whole number of 3.36 um steps from it), and a cell placed elsewhere meets other "
              f"points. Of the {total} signal pins, {lost} that have a point on the technology LEF's grid "
              f"at offset 0 have none on the platform's tracks, and {gained} gain one.", "",
              "Points are the on-grid access points of each signal pin, as the deck defines them; a pin with none on "
              "any grid has no Via1 on a track crossing that its own Metal1 encloses.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - cell", "     - pin", "     - points at 0", "     - flags at 0",
              "     - points at half", "     - flags at half", "     - points, OpenROAD", "     - flags, OpenROAD"]
    cells = set()
    for grid in GRIDS:
        cells |= set(results[grid][0])
    for cell in sorted(cells):
        pins = set()
        for grid in GRIDS:
            pins |= set(results[grid][0].get(cell, {}))
        for pin in sorted(pins):
            row = [cell, pin]
            for grid in GRIDS:
                found, conflicts = results[grid][0], results[grid][1]
                points, flags = found.get(cell, {}).get(pin, (0, ["missing"]))
                flags = flags + (["CONFLICT"] if cell in conflicts and "CONFLICT" not in flags else [])
                row += [str(points), " ".join(flags) or "none"]
            lines += [f"   * - {row[0]}", *[f"     - {value}" for value in row[1:]]]

    found, checked, modes = floating
    flagged = [f for f in found if f[3] == "FLOATING"]
    three_state = [f for f in found if f[3] == "THREE_STATE"]
    lines += ["", "Floating nodes", "--------------", "",
              f"The floating-node deck checks {checked} cells in {modes} modes. The kit has no mode files, so every "
              "combination of a cell's inputs other than its clock is a mode, and the clock pins are those that "
              "the kit's Liberty (typ_1p20V_25C) marks as clocks. The fillers and the antenna cell, whose netlists "
              f"hold no transistor, are left out. The deck flags {len(flagged)} nodes and reports "
              f"{len(three_state)} three-state outputs, which it does not flag.", ""]
    if found:
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - cell", "     - mode", "     - net", "     - finding"]
        for cell, mode, net, kind in found:
            lines += [f"   * - {cell}", f"     - {mode}", f"     - {net}", f"     - {kind}"]
        lines.append("")

    untapped = [h for h in headers if h[4]]
    tied = {}
    for header in headers:
        tied[header[3]] = tied.get(header[3], 0) + 1
    kinds = ", ".join(f"{count} {tie}" for tie, count in sorted(tied.items()))
    lines += ["Header taps", "-----------", "",
              f"The header-tap deck finds {len(headers)} headers in the same cells, every series device from a "
              f"supply that feeds another device included ({kinds or 'none'}), and flags {len(untapped)} as "
              "UNTAPPED."]
    if untapped:
        lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - cell", "     - header", "     - gate"]
        for cell, kind, gate, _, _ in untapped:
            lines += [f"   * - {cell}", f"     - {kind}", f"     - {gate}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yadek.kit_findings",
                                     description="the three decks on the kit's cells")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--techlef", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--tracks", help="make_tracks.tcl of the OpenROAD-flow-scripts platform "
                                         "(default: $FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl)")
    args = parser.parse_args(argv)
    folder = ROOT / "build" / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(args.gds).resolve().parent.parent
    tracks_path = args.tracks or Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
    times = {}
    try:
        tracks = make_tracks(tracks_path)
        results = {}
        for offset in OFFSETS:
            start = time.monotonic()
            results[offset] = run_deck(args.gds, args.lef, args.techlef, offset, folder)
            times[f"pin_access {offset}"] = time.monotonic() - start
        start = time.monotonic()
        results["orfs"] = run_orfs_grid(args.gds, args.lef, tracks, folder)
        times["pin_access orfs"] = time.monotonic() - start
        macros = Path(args.lef).read_text().count("\nMACRO ")
        cdl = library / "cdl" / "sg13g2_stdcell.cdl"
        common = {"gds": args.gds, "cells": ",".join(transistor_cells(args.lef, cdl)), "spice": cdl}
        start = time.monotonic()
        floating = parse_floating(run_transistor_deck(
            "floating_nodes", dict(common, liberty=library / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"), folder))
        times["floating_nodes"] = time.monotonic() - start
        start = time.monotonic()
        headers = parse_headers(run_transistor_deck("header_taps", common, folder))
        times["header_taps"] = time.monotonic() - start
    except (FindingsError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(document(results, macros, tracks, floating, headers))
    for grid in GRIDS:
        totals = results[grid][2]
        print(f"pin access, grid {grid}: " + ", ".join(f"{flag.lower()} = {totals[flag]}" for flag in FLAGS))
    print(f"floating nodes: floating = {sum(1 for f in floating[0] if f[3] == 'FLOATING')}, "
          f"three_state = {sum(1 for f in floating[0] if f[3] == 'THREE_STATE')}")
    print(f"header taps: headers = {len(headers)}, untapped = {sum(1 for h in headers if h[4])}")
    for name, seconds in times.items():
        print(f"time {name}: {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
