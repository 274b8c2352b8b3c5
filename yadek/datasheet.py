import argparse
import json
import os
import sys
from pathlib import Path

from yadek.characterise import interpolate
from yadek.liberty import LibertyError, parse
from yadek.template import ROOT

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
# the point of every table at which the datasheet quotes a delay: input transition (ns), load (pF)
POINT = (0.04, 0.006)

CELLS = {
    "yadek_dfftspc_1": {"ports": [("Q", "output", "Q = D at the last rising edge of CK"), ("QN", "output", "!Q"),
                                  ("CK", "input", "clock"), ("D", "input", "data")],
                        "function": "TSPC rising-edge D flip-flop", "bench": "toggle_tspc", "kind": "flop"},
    "yadek_dffetspc_1": {"ports": [("Q", "output", "Q = D at the last rising edge of CK"), ("QN", "output", "!Q"),
                                   ("CK", "input", "clock"), ("D", "input", "data")],
                         "function": "E-TSPC rising-edge D flip-flop", "bench": "toggle_etspc", "kind": "flop"},
    "yadek_div23pt_1": {"ports": [("Q", "output", "divided clock"), ("CK", "input", "clock"),
                                  ("DC", "input", "1 divides by 2, 0 by 3")],
                        "function": "E-TSPC divide-by-2/3 with a pMOS switch on DC", "bench": "toggle_div23pt",
                        "kind": "divider"},
    "yadek_div23hd_1": {"ports": [("Q", "output", "divided clock"), ("CK", "input", "clock"),
                                  ("MC", "input", "1 divides by 2, 0 by 3")],
                        "function": "TSPC divide-by-2/3 with a header on MC that stops DFF1 in divide-by-2",
                        "bench": "toggle_div23hd", "kind": "divider"},
    "yadek_inv_1": {"ports": [("Y", "output", "Y = !A"), ("A", "input", "")], "function": "inverter",
                    "kind": "gate"},
    "yadek_nand2_1": {"ports": [("Y", "output", "Y = !(A & B)"), ("A", "input", ""), ("B", "input", "")],
                      "function": "two-input NAND", "kind": "gate"},
    "yadek_nor2_1": {"ports": [("Y", "output", "Y = !(A | B)"), ("A", "input", ""), ("B", "input", "")],
                     "function": "two-input NOR", "kind": "gate"},
    "yadek_tie_1": {"ports": [("HI", "output", "1"), ("LO", "output", "0")],
                    "function": "tie cell, each output driven through a device whose gate the other holds",
                    "kind": "tie"},
    "yadek_buf_4": {"ports": [("X", "output", "X = A"), ("A", "input", "")],
                    "function": "clock buffer", "kind": "buffer"},
}


class DatasheetError(Exception):
    pass


def at_point(slews, loads, table, point=POINT):
    # bilinear between grid points, in ns
    rows = [interpolate(loads, row, point[1]) for row in table]
    return interpolate(slews, rows, point[0])


def table_at_point(group):
    slews = [float(v) for v in group[2]["index_1"][0].split(",")]
    loads = [float(v) for v in group[2]["index_2"][0].split(",")]
    values = [[float(v) for v in row.split(",")] for row in group[2]["values"]]
    return at_point(slews, loads, values)


def kit_figures(corner, cell, pin, related):
    # area, delays at the point, and the internal energy of the arc at the point where the kit gives one
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBERTY.format(corner=corner)
    try:
        library = parse(path.read_text(), str(path))
    except (FileNotFoundError, LibertyError) as error:
        raise DatasheetError(f"the kit's Liberty cannot be read: {error}") from None
    for group in library[3]:
        if group[0] != "cell" or group[1] != [cell]:
            continue
        figures = {"area": float(group[2]["area"])}
        for item in group[3]:
            if item[0] != "pin" or item[1] != [pin]:
                continue
            for arc in item[3]:
                if arc[0] in ("timing", "internal_power") and arc[2].get("related_pin") == related:
                    for table_group in arc[3]:
                        if table_group[0] in ("cell_rise", "cell_fall", "rise_power", "fall_power"):
                            figures[table_group[0]] = table_at_point(table_group)
        if related is None or "cell_rise" in figures:
            return figures
    raise DatasheetError(f"the kit's Liberty at {corner} has no {cell} arc {related} to {pin}")


def bench_figures(bench, corner, runs=None):
    # the figures that a bench printed under the last signoff run, or under `signoff sim` of that bench
    folders = [Path(runs)] if runs else [ROOT / "build" / "signoff" / "yadek" / "spec",
                                         ROOT / "build" / "signoff" / f"yadek.sim.{bench}" / "spec"]
    path = next((f / bench / corner / "command.log" for f in folders if (f / bench / corner / "command.log").is_file()),
                folders[0] / bench / corner / "command.log")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; run make first") from None
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise DatasheetError(f"{path}: '{line}' is not a figure") from None
    return figures


def cell_delays(results, name, corner):
    data = results.get(f"{name}/{corner}")
    if data is None:
        raise DatasheetError(f"the characterisation results hold no {name} at {corner}")
    output = next(iter(data["outputs"].values()))
    arc = output["arcs"][0]
    return {key: at_point(data["slews"], data["loads"], arc[key]) for key in ("delay_rise", "delay_fall")}


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for k, row in enumerate([header] + rows):
        lines += [f"   * - {row[0]}"] + [f"     - {value}" for value in row[1:]]
    return lines + [""]


def document(results, areas, names):
    lines = ["Cells", "=====", "",
             "This datasheet is written by ``python3 -m yadek.datasheet`` (``make datasheet``) from the "
             "characterisation (``build/char/results.json``), the specification benches of the last "
             "``signoff run`` and the kit's Liberty; it is regenerated rather than edited. Delays are at 50 % "
             f"for a {POINT[0] * 1000:g} ps input transition and a {POINT[1] * 1000:g} fF load, interpolated in the "
             "Liberty tables. Areas are inside the cell boundary, as the kit's Liberty gives them.", ""]
    for name in names:
        info = CELLS[name]
        lines += [name, "-" * len(name), "", f"{info['function']}, {areas[name]:.2f} um2.", ""]
        lines += table(["port", "direction", "meaning"], [list(p) for p in info["ports"]])
        if info["kind"] == "tie":
            continue
        rows = []
        for corner in CORNERS:
            delays = cell_delays(results, name, corner)
            row = [corner, f"{delays['delay_rise'] * 1000:.1f}", f"{delays['delay_fall'] * 1000:.1f}"]
            if info["kind"] == "flop":
                bench = bench_figures(info["bench"], corner)
                row += [f"{bench['fmax_ghz']:.2f}", f"{bench['eq1_ghz']:.2f}", f"{bench['energy_fj']:.1f}"]
            elif info["kind"] == "divider":
                bench = bench_figures(info["bench"], corner)
                row += [f"{bench['div2_ghz']:.2f} / {bench['div3_ghz']:.2f}",
                        f"{bench['div2_eq1_ghz']:.2f} / {bench['div3_eq1_ghz']:.2f}",
                        f"{bench['div2_energy_fj']:.1f} / {bench['div3_energy_fj']:.1f}"]
            rows.append(row)
        related = "A" if info["kind"] in ("buffer", "gate") else "CK"
        header = ["corner", f"{related} to {info['ports'][0][0]} rise (ps)", f"fall (ps)"]
        if info["kind"] == "flop":
            header += ["toggle limit (GHz)", "equation (1) (GHz)", "energy per input cycle at 0.5 GHz (fJ)"]
        elif info["kind"] == "divider":
            header += ["limit by 2 / by 3 (GHz)", "equation (1) by 2 / by 3 (GHz)",
                       "energy per input cycle at 0.5 GHz, by 2 / by 3 (fJ)"]
        lines += table(header, rows)
    if "yadek_div23pt_1" in names:
        rows = []
        for corner in CORNERS:
            bench = bench_figures("switched", corner)
            for ratio in (2, 3):
                rows.append([corner, f"by {ratio}", f"{bench[f'div{ratio}_a2_low_max_v']:.3f}",
                             f"{bench[f'div{ratio}_a2_high_min_v']:.3f}", f"{bench[f'div{ratio}_m2_high_min_v']:.3f}"])
        lines += ["The switched node of yadek_div23pt_1", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
                  "The pMOS switch on DC feeds node m2, which the clocked pMOS passes to A2, the first-stage output "
                  "of DFF2 and the gate of the nMOS that evaluates its second stage. The ``switched`` bench samples "
                  "both 20 ps before every clock edge at 1 GHz, and the project's own rows in "
                  "``signoff/yadek.toml`` hold A2's highest low at 10 % of VDD or below and its lowest high at "
                  "60 % of VDD or above, in both modes at both corners. m2 is driven only upwards, so its low is "
                  "left floating and is not judged.", ""]
        lines += table(["corner", "mode", "A2 highest low (V)", "A2 lowest high (V)", "m2 lowest high (V)"], rows)
    if "yadek_div23hd_1" in names:
        lines += header_cell(results)
    lines += kit_comparison(results, areas, names)
    return "\n".join(lines).rstrip() + "\n"


# each cell against the kit's cell of the same function; the flip-flops against its static flip-flop with reset
KIT_CELLS = {
    "yadek_dfftspc_1": ("sg13g2_dfrbp_1", "Q", "CLK"),
    "yadek_dffetspc_1": ("sg13g2_dfrbp_1", "Q", "CLK"),
    "yadek_inv_1": ("sg13g2_inv_1", "Y", "A"),
    "yadek_nand2_1": ("sg13g2_nand2_1", "Y", "A"),
    "yadek_nor2_1": ("sg13g2_nor2_1", "Y", "A"),
    "yadek_buf_4": ("sg13g2_buf_4", "X", "A"),
}
KIT_TIES = ("sg13g2_tiehi", "sg13g2_tielo")


def own_figures(results, name, corner, area):
    data = results.get(f"{name}/{corner}")
    if data is None:
        raise DatasheetError(f"the characterisation results hold no {name} at {corner}")
    figures = {"area": area, "leakage": sum(s["value"] for s in data["leakage"]) / len(data["leakage"])}
    outputs = list(data["outputs"].values())
    if outputs and outputs[0]["arcs"]:
        arc = outputs[0]["arcs"][0]
        for key, label in (("delay_rise", "cell_rise"), ("delay_fall", "cell_fall"), ("energy_rise", "rise_power"),
                           ("energy_fall", "fall_power")):
            figures[label] = at_point(data["slews"], data["loads"], arc[key])
    return figures


def kit_leakage(corner, cell):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBERTY.format(corner=corner)
    library = parse(path.read_text(), str(path))
    for group in library[3]:
        if group[0] == "cell" and group[1] == [cell]:
            return float(group[2]["cell_leakage_power"])
    raise DatasheetError(f"the kit's Liberty at {corner} has no {cell}")


def comparison_row(corner, name, figures):
    def value(key, scale, digits):
        return f"{figures[key] * scale:.{digits}f}" if key in figures else "not given"

    energy = (f"{(figures['rise_power'] + figures['fall_power']) * 1000:.1f}"
              if "rise_power" in figures and "fall_power" in figures else "not given")
    return [corner, name, f"{figures['area']:.2f}", value("cell_rise", 1000, 1), value("cell_fall", 1000, 1), energy,
            leakage_nw(figures["leakage"])]


def leakage_nw(picowatts):
    value = picowatts / 1000
    return f"{value:.0f}" if value >= 1000 else f"{value:.3g}"


def kit_comparison(results, areas, names):
    rows = []
    for corner in CORNERS:
        for name in names:
            if name in KIT_CELLS:
                kit, pin, related = KIT_CELLS[name]
                rows.append(comparison_row(corner, name, own_figures(results, name, corner, areas[name])))
                figures = kit_figures(corner, kit, pin, related)
                figures["leakage"] = kit_leakage(corner, kit)
                rows.append(comparison_row(corner, kit, figures))
            elif name == "yadek_tie_1":
                rows.append(comparison_row(corner, name, own_figures(results, name, corner, areas[name])))
                for kit in KIT_TIES:
                    figures = kit_figures(corner, kit, None, None)
                    figures["leakage"] = kit_leakage(corner, kit)
                    rows.append(comparison_row(corner, kit, figures))
    lines = ["Against the kit's cells", "-----------------------", "",
             "Each cell beside the kit's cell of the same function, from the kit's Liberty at the same point. The "
             "flip-flops stand beside sg13g2_dfrbp_1, a static flip-flop with reset. Delays and energies are of the "
             "arc from the first input (CK, A) to the first output. The energy is the internal energy of an output rise and an output "
             "fall together, without the load's own charge; the two libraries divide it between the edges differently, "
             "because the project's tables put the charge of the output's own capacitance on the rising edge. The "
             "leakage is the mean of the Liberty states, and for the E-TSPC cells it is the static current of their "
             "ratioed stages. The kit needs "
             "two cells, sg13g2_tiehi and sg13g2_tielo, for what yadek_tie_1 gives.", ""]
    lines += table(["corner", "cell", "area (um2)", "rise (ps)", "fall (ps)", "energy of a rise and a fall (fJ)",
                    "leakage (nW)"], rows)
    return lines


def header_cell(results):
    # mode timing, header and clamp charge, and the energy of both dividers
    rows = []
    for corner in CORNERS:
        data = results.get(f"yadek_div23hd_1/{corner}")
        if data is None:
            raise DatasheetError(f"the characterisation results hold no yadek_div23hd_1 at {corner}")
        starts = data["constraint_starts"]
        for key in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
            kind, direction = key.split("_")
            figures = [f"{starts[key][start] * 1000:.1f}" if start in starts[key] else "not run"
                       for start in ("steady", "gated", "pulse")]
            rows.append([corner, f"{kind} of MC {'rising' if direction == 'rise' else 'falling'}", *figures,
                         f"{data['inputs']['MC'][key] * 1000:.1f}"])
    lines = ["Mode timing of yadek_div23hd_1", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
             "Each setup and hold of MC is bisected from steady running with the virtual supply at VDD, and "
             "again from DFF1's gated nodes and the virtual supply at 0 V, as after a long divide-by-2. Each setup "
             "also runs with MC at its old level only from the middle of the CK low phase before the edge. "
             "Liberty takes the latest. Figures in ps, from the characterisation.", ""]
    lines += table(["corner", "constraint", "steady", "gated nodes at 0 V", "old level briefly", "Liberty"], rows)
    rows = []
    for corner in CORNERS:
        change = bench_figures("mode_change", corner)
        toggle = bench_figures("toggle_div23hd", corner)
        clamp = bench_figures("clamp", corner)
        rows.append([corner, f"{change['worst_phase_errors']:.0f}", f"{change['recovery_ps']:.0f}",
                     f"{toggle['header_share_pct']:.2f}", f"{clamp['clamp_charge_fc']:.4f}",
                     f"{clamp['vv_end_v']:.3f}"])
    lines += ["The ``mode_change`` bench drops MC at 8 phases of one CK period at 1 GHz, in states 10 and 11, from "
              "DFF1's gated nodes and the virtual supply at 0 V, and counts the runs in which Q leaves the model "
              "over the next three edges (where MC falls between the setup and hold of an edge, either level is "
              "taken as the model's). The recovery time runs from the fall of MC to the first edge of Q that the "
              "model gives after it. The header share is the charge through the header and the clamp over 32 input "
              "cycles at 2 GHz in divide-by-2, as a share of the cell's supply charge (``toggle_div23hd``). The "
              "``clamp`` bench starts divide-by-2 with the virtual supply at VDD and gives the charge through the "
              "clamp over the 32 cycles after 8 of settling, and the virtual supply's voltage at the end.", ""]
    lines += table(["corner", "mode-change runs off the model (of 16)", "longest recovery (ps)",
                    "header share (%)", "clamp charge over 32 cycles (fC)", "virtual supply at the end (V)"], rows)
    rows = []
    for corner in CORNERS:
        energy = bench_figures("divider_energy", corner)
        rows.append([corner, f"{energy['pt_div2_fj']:.1f} / {energy['pt_div3_fj']:.1f}",
                     f"{energy['hd_div2_fj']:.1f} / {energy['hd_div3_fj']:.1f}", f"{energy['hd_to_pt_div2']:.3f}"])
    lines += ["Energy of the two dividers", "~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
              "The ``divider_energy`` bench runs both dividers in both modes in one transient at 2 GHz, each cell "
              "clocked through two yadek_buf_4 of its own from one ideal clock and its Q loaded by the CK pin of a "
              "yadek_dfftspc_1, and gives the supply energy of each cell per input cycle over 32 cycles after 8 of "
              "settling. No specification row reads it, so ``signoff run`` does not run it; the figures below come "
              "from ``signoff sim signoff/yadek.toml divider_energy``. For context only, the review paper (A Review on Various Techniques to "
              "Design 2/3 Prescaler, section II.D) gives its header design a 67 % saving in divide-by-2 over the "
              "TSPC design without the header (section II.C), at 0.18 um. The ratio below compares the header cell "
              "with the pass-transistor cell instead.", ""]
    lines += table(["corner", "yadek_div23pt_1 by 2 / by 3 (fJ)", "yadek_div23hd_1 by 2 / by 3 (fJ)",
                    "header cell over pass-transistor cell, by 2"], rows)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yadek.datasheet", description="write doc/cells.rst")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "doc" / "cells.rst"))
    args = parser.parse_args(argv)
    try:
        results = json.loads((ROOT / "build" / "char" / "results.json").read_text())
        from yadek.liberty import cell_area

        areas = {name: cell_area(name) for name in args.cells}
        unknown = [name for name in args.cells if name not in CELLS]
        if unknown:
            raise DatasheetError(f"no datasheet entry for {', '.join(unknown)}")
        Path(args.out).write_text(document(results, areas, args.cells))
    except (DatasheetError, FileNotFoundError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
