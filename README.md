# yadek

yadek is a standard-cell library for the IHP SG13G2 130 nm process at 1.2 V, built from the kit's thin-oxide devices (sg13_lv_nmos, sg13_lv_pmos) on a seven-track template 2.94 um high. It is characterised and verified at two corners only, typ_1p20V_25C (tt, 1.20 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C); no other supply voltage or temperature is claimed. Its central cells are single-phase-clock flip-flops and divide-by-2/3 prescalers for high-speed dividers. The library comes with KLayout QA decks that judge a cell library for routability and for dynamic-logic hazards.

Every cell is described in Python (`cells/NAME/layout.py`), which writes a Magic script; Magic draws the cell in batch and writes its GDS and `.mag` views. The LEF abstract is written from the GDS: each pin is the Metal1 under its label and all other Metal1 is an obstruction, so the abstract names no layer below Metal1. Schematics (`cells/NAME/NAME.spice`) are written apart from the layout.

## Set-up

On a fresh machine two commands do all the set-up and work:

    make          # builds every cell, extracts and characterises, routes the divide-by-8/9 block, and runs the sign-off
    make test     # runs the unit tests, then make, the decks, the second-simulation tests and the block's rail check, and passes on SIGNOFF PASS or SIGNOFF OPEN

`.ci/run` installs what the build needs (Debian packages by apt-get, Python packages from `requirements.txt` by pip) and runs `make test`.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 | drawing every cell in batch, GDS and LEF output |
| KLayout 0.30 (`klayout` Python module) | reading GDS in the generator's checks, pictures of layouts |
| ngspice 45 | schematic and extracted simulations |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD and Yosys | placing and routing the divide-by-8/9 block (`make block`), the pin-access comparison in `tests/simulation` |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, Liberty and specification checks, and the routed block's DRC and LVS |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | rule table, Magic technology, device models |

`signoff` is a tool that the project needs and does not contain. `make` runs `signoff run signoff/yadek.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each item with its reason, and CI prints that list.

## Layout of the repository

| folder | holds |
|---|---|
| `tech/yadek7t.toml` | the template numbers; rule values are named by their key in the kit's `sg13g2_tech_default.json` |
| `yadek/` | the Python package: `template`, `layout` (the generator), `views` (site LEF, cell abstracts, Verilog `specify` blocks), `spice` (ngspice runs), `characterise`, `liberty`, `benches` (specification benches), `pin_access`, `transistors`, `switch_level`, `floating_nodes` and `header_taps` (the decks' logic), `kit_findings`, `picture` |
| `cells/NAME/` | layout source, schematic and Verilog model of each cell |
| `lef/`, `lib/` | committed LEF and Liberty views, equal to the rebuilt ones (`make views` copies them after a layout or characterisation change) |
| `benches/` | ngspice decks of the specification rows |
| `decks/` | KLayout QA decks (`pin_access.py`, `floating_nodes.py`, `header_taps.py`); `make decks` runs them on the library, `make kit-findings` on sg13g2_stdcell |
| `signoff/` | `yadek.toml`, the locked `yadek.limits.toml`, and `pending` |
| `tests/` | unit tests; `tests/cases` holds inputs written here, `tests/faults` the planted faults; `tests/simulation` compares figures with second simulations after the build |
| `platform/yadek/` | the OpenROAD-flow-scripts platform of the library (tracks, rows and taps, power grid, routing layers) |
| `block/div89/` | the divide-by-8/9 block: netlist, constraints, flow configuration, and its supply and rail checks |
| `doc/` | template, cells, characterisation, the routed block, QA decks, findings on the kit's cells, design review |

## Cells

| cell | function | width (sites) |
|---|---|---|
| yadek_dfftspc_1 | rising-edge TSPC D flip-flop, Q and QN | 12 |
| yadek_dffetspc_1 | rising-edge E-TSPC D flip-flop, Q and QN | 12 |
| yadek_buf_4 | clock buffer, X = A | 8 |
| yadek_div23pt_1 | E-TSPC divide-by-2 (DC = 1) or 3 (DC = 0) with a pMOS switch on DC | 18 |
| yadek_div23hd_1 | TSPC divide-by-2 (MC = 1) or 3 (MC = 0) with a header on DFF1's first stage | 22 |
| yadek_inv_1 | inverter, Y = !A | 3 |
| yadek_nand2_1 | Y = !(A & B) | 4 |
| yadek_nor2_1 | Y = !(A \| B) | 4 |
| yadek_tie_1 | HI = 1 and LO = 0, each through a device whose gate the other holds | 3 |
| yadek_tap_1 | NWell and substrate ties | 3 |
| yadek_fill_1 | filler | 1 |

The divide-by-8/9 block (`doc/block.rst`) uses every row cell and is placed and routed by `make block`; its bench on the routed block's extraction is listed in `signoff/pending` until it is written.
