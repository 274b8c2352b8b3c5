Cell template
=============

Every yadek cell is drawn on one seven-track template, 2.94 um high, so that each pin meets the Metal2 grid of a block and any two cells abut in rows that alternate R0 and MX. The numbers below are the ones the generator built with; the machine-readable copy is ``tech/yadek7t.toml``. Where a value is a layout rule, the file names its key in the kit's rule table (``sg13g2_tech_default.json``) and the generator reads it from there.

Site and rows
-------------

.. list-table::
   :header-rows: 1

   * - item
     - value (um)
     - source
   * - site ``yadek7t``
     - 0.48 x 2.94, CLASS CORE, SYMMETRY Y
     - ``lef/yadek7t.lef``, written by ``python3 -m yadek.views site``
   * - cell width
     - a whole number of sites
     - checked by the generator
   * - rails
     - Metal1, 0.40 wide, centred on y = 0 (VSS) and y = 2.94 (VDD)
     - template
   * - Metal2 tracks
     - vertical, x = 0.24 + 0.48 i
     - template
   * - Metal1 tracks
     - horizontal, y = 0.21 + 0.42 j
     - template
   * - pin tracks
     - y = 0.63, 1.05, 1.47, 1.89, 2.31
     - template
   * - NWell
     - y = 1.30 to 3.36, full width
     - template
   * - pSD band
     - y = 1.30 to 2.94, full width
     - template, written as a Magic mask hint
   * - nMOS Activ under a gate
     - y = 0.27 to 0.99
     - template
   * - pMOS Activ under a gate
     - y = 1.61 to 2.64
     - template
   * - gate length, end cap
     - 0.13, 0.18
     - Gat_a1, Gat_c
   * - Activ, GatPoly, Metal1 inside the side edges
     - 0.105, 0.09, 0.09
     - half of Act_b, Gat_b, M1_b
   * - Metal2 and above
     - none in a cell
     - checked by the generator

The generator refuses a cell whose gate Activ leaves its band, whose width is not a whole number of sites, which draws Metal2 or any layer above it, whose Activ or GatPoly comes closer to an edge than the table allows, or which has a signal pin with no on-grid access point. An access point is a crossing of a Metal2 track with a pin track at which the pin's Metal1 encloses a Via1 (V1_a) by V1_c on two opposite sides and V1_c1 on the other two.

After Magic has written a cell, the generator reads the GDS back and checks that pSD inside the cell is exactly the template band (and, in the tap cell, its hole and island), that the prBoundary (189/4) is the cell's box, and that the LEF SIZE agrees with it.

The gap between the strips
--------------------------

Between the nMOS band (top at 0.99) and the pMOS band (bottom at 1.61) lies a gap of 0.62 um. At full device width the gap holds one of the following, but never two of them:

* one GatPoly wire (0.13 wide, 0.07 from Activ on each side, so 0.27),
* one row of gate contacts (a GatPoly pad of 0.30, 0.07 from Activ on each side, so 0.44).

A wire beside a contact row needs 0.30 + 0.18 + 0.13 + 2 x 0.07 = 0.75 um, and a GatPoly wire cannot pass a column in which separate nMOS and pMOS gates end, because the two end caps leave 0.26 um where 0.49 um (the wire and Gat_b on both sides) is needed.

Two crossings at one column therefore need narrower devices there. A crossing is a GatPoly lane on pin track 1.05 (GatPoly 0.985 to 1.115) or 1.47 (1.405 to 1.535), drawn with ``Cell.lane``. What a lane can pass depends on the kind of column below and above it:

.. list-table::
   :header-rows: 1

   * - column
     - nMOS Activ top under the lane at 1.05
     - pMOS Activ bottom over the lane at 1.47
     - rule
   * - diffusion (a contact column or a bare node)
     - 0.915 or lower
     - 1.605 or higher
     - Gat_d from the lane
   * - gate contact on the lane
     - 0.83 or lower
     - 1.69 or higher
     - Cnt_e from the cut
   * - split gates (an nMOS and a pMOS gate that end in the gap)
     - 0.625 or lower
     - 1.895 or higher
     - Gat_c and Gat_b from the lane
   * - a gate that runs through both strips
     - never passed
     - never passed
     - it would cross the lane

Gate contacts on both lanes of one column leave their pads 0.12 apart vertically, under Gat_b, so they are offset in x by at least 0.435 um between centres. The plan gives 0.434; at 0.434 the pad corners are 179.9 nm apart on the 1 nm grid, which is under Gat_b (0.18), so the generator uses the next nanometre.

``Template.lane_bounds`` and ``Template.lane_contact_offset`` compute these figures from the rule table, and ``Cell.lane_problems`` refuses a lane that breaks them, naming the column and its bound. ``tests/test_template.py`` places a column on each bound and 5 nm past it, at both lanes. The flip-flop's four lanes (CK on both lanes, X and Z on the lower one) pass these checks: its nMOS devices are at most 0.52 um wide with their Activ top at 0.79 or lower, and its pMOS devices at most 0.80 um with their bottom at 1.84 or higher.

Tap cell
--------

Core cells carry no well ties. ``yadek_tap_1`` is three sites wide. It ties the substrate with a P+ Activ just above the VSS rail, inside a pSD island that stays pSD_j (0.30) inside both side edges and 0.16 above the bottom edge, so that two islands facing across a VSS rail keep pSD_b. It ties the NWell with an N+ Activ inside a hole in its own pSD band.

The plan gave the N+ tie a notch open to the top edge. That notch fails the kit's DRC when two tap cells face each other across a VDD rail two sites apart: the corners of the two notches leave a pSD neck 0.14 um wide (pSD.a). A notch open to the edge cannot be sized to avoid this at every offset, because the corners of two notches w wide and d apart are |d - w| apart, and for sites of 0.48 um no width keeps |0.48 k - w| at or above 0.31 for every k. The hole is therefore closed: the band keeps pSD_a (0.31) above it, on both sides, and the hole is 0.82 x 0.42 um (0.34 um2, above pSD_l). The N+ tie stands in the middle of the hole and is strapped to the VDD rail in Metal1. Facing tap cells then meet only through full-width band, and ``signoff run`` abutment is clean for every pair and flip that it places.

The flip-flop
-------------

.. figure:: figures/yadek_dfftspc_1.png

   yadek_dfftspc_1, 12 sites (5.76 x 2.94 um, 16.93 um2). Made by ``make figures`` (``klayout -zz -r yadek/picture.py``) from the GDS that ``make cells`` writes.

The nMOS strips share one top edge at y = 0.79, so that the contacts of narrow devices stay clear of the VSS rail, and the pMOS strips keep to the top of their band. The stage 1 nMOS sits 0.10 um lower, so that its VSS strap keeps M1_b from the D pin above it. Where two devices of one strip differ in width, the wider Activ reaches Act_c (0.23) past its gate before it steps down. The three clocked gates that share no column with the rest are joined in GatPoly: the stage 1 pMOS clock gate and the stage 2 clock column by a bridge on the upper lane, and the two clocked nMOS of stages 2 and 3, which flank one VSS contact, by a bridge on the lower lane, where the CK pin sits. X and Z cross the next stage's output strap in GatPoly on the lower lane. Y leaves its nMOS column to the right under the stage 2 gate, rises to its pMOS column, and passes over the CK pin just below the pMOS strip to a gate contact on the upper lane, from which a GatPoly jog reaches its gate column. The stage 2 VDD strap therefore starts at its contacts rather than at the bottom of the strip.

Q and QN have output stages of their own, so that the delay and transition of each output depend on its own load only. Z drives the Q inverter and a small inverter to the internal net QI, and QI drives the QN inverter. The first two share one supply column in one strip, and the QN inverter stands in a second strip at the right edge. Z reaches both of its gate columns on the lower lane, and QI reaches the QN gate in Metal1 over that strip's supply column. yadek_dffetspc_1 has the same output stages and strips, and its CK pin and the B wire over it are placed in the same way as CK and Y here. With QN loaded by 6 fF and CK ramped in 40 ps, moving the Q load from 1 fF to 24 fF changes CK to QN by at most 7.7 ps in yadek_dfftspc_1 and 13.3 ps in yadek_dffetspc_1, both at slow_1p08V_125C, against 240 and 473 ps when QN was an inverter on Q (ngspice on the netlists from ``signoff extract``, a scratch testbench that is not committed). The QI inverter is sized for each cell's slow edge of the stage 3 node. It has a 0.62 um pMOS in yadek_dfftspc_1, where Z falls through a stack of two nMOS, and a 0.42 um nMOS in yadek_dffetspc_1, where C rises through the ratioed MP3. The Q inverter's gate-drain capacitance couples Q's edge back onto that node, and a faster QI stage switches before much of it arrives.

The clock buffer
----------------

.. figure:: figures/yadek_buf_4.png

   yadek_buf_4, 8 sites (3.84 x 2.94 um, 11.29 um2). Made by ``make figures`` from the GDS that ``make cells`` writes.

``yadek_buf_4`` drives the clock of the benches and of the divide-by-8/9 block. Its input stage has two fingers (nMOS 2 x 0.56, pMOS 1.03 + 0.97) around the internal node Y, and its output stage four (nMOS 2.70, pMOS 3.98 in all). Y leaves its column in Metal1 over the second input finger and reaches the four joined output gates on the upper lane, so no lane passes a gate that runs through both strips. A signal contact column keeps its Metal1 M1_b clear of the rails only up to 0.63 um of nMOS (one cut) and 0.97 um of pMOS (two cuts), so the gate beside each Y and X column is that wide or less. Into the CK pins of four extracted yadek_dfftspc_1, with a 40 ps input ramp, the rise and fall delays are 58.6 and 58.7 ps at typ_1p20V_25C and 88.4 and 86.8 ps at slow_1p08V_125C (ngspice on the netlists from ``signoff extract``, a scratch testbench that is not committed); a first version with a one-finger input stage skewed the duty cycle by about 33 ps a buffer and was redrawn.

The gates and the tie cell
-------------------------

.. figure:: figures/yadek_inv_1.png

   yadek_inv_1, 3 sites (1.44 x 2.94 um, 4.23 um2). Made by ``make figures`` from the GDS that ``make cells`` writes.

.. figure:: figures/yadek_nand2_1.png

   yadek_nand2_1, 4 sites (1.92 x 2.94 um, 5.64 um2).

.. figure:: figures/yadek_nor2_1.png

   yadek_nor2_1, 4 sites (1.92 x 2.94 um, 5.64 um2).

.. figure:: figures/yadek_tie_1.png

   yadek_tie_1, 3 sites (1.44 x 2.94 um, 4.23 um2).

Every device of the gates is 0.63 um (nMOS) or 0.97 um (pMOS) wide, the widest that a signal contact column beside the gate allows while its Metal1 keeps M1_b from the rails (one cut in the nMOS strip, two in the pMOS strip). The series pair of each two-input gate shares one width, so yadek_nand2_1 pulls down through two 0.63 um nMOS in series and yadek_nor2_1 pulls up through two 0.97 um pMOS in series. The output Y lies on the third Metal2 track of each gate and the inputs on the first two, and each input's gate contact stands on the far side of its column from the output bar.

``yadek_tie_1`` gives both levels in one cell. Its pMOS drives HI from VDD with LO on its gate, and its nMOS drives LO to VSS with HI on its gate, so neither gate is tied to a rail directly and each output is held by the other. The two split gates take their contacts at different heights in the gap, each in line with the output column that it joins. The kit needs two cells, sg13g2_tiehi and sg13g2_tielo, of 7.26 um2 each, for the same pair of levels (``doc/cells.rst`` compares the cells with the kit's).

Divider floorplans
------------------

Both divide-by-2/3 cells can be wired in Metal1 and GatPoly on the seven-track template, with no Metal2. Both cells, drawn in full, pass the kit's DRC between tap cells, abutment, LVS against their schematics, extraction and the LEF check in ``signoff run``; on a lone cell the kit's deck reports only NW.c, LU.a and LU.b, as it does for the flip-flop, because no tap cell stands beside it.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - width
     - bounding box (um2)
     - area row (at most 42.1, stretch 31.6)
   * - yadek_div23pt_1
     - 21
     - 20 sites, 9.60 um
     - 34.67
     - met; stretch missed
   * - yadek_div23hd_1
     - 26
     - 22 sites, 10.56 um
     - 37.86
     - met; stretch missed

The bounding-box areas are ``spec.area_CELL`` from ``signoff run``: yadek_div23pt_1's from the commit that added this section (20-site floorplan; the cell drawn in full has 18 sites, see ``doc/cells.rst``), yadek_div23hd_1's from a run on the cell drawn in full. Magic's pSD reaches past the side edges by an amount that depends on how close a pMOS comes to the edge, so the box is up to 0.15 um wider than the cell.

.. list-table:: On-grid access points of the pins, from ``Cell.access_points``
   :header-rows: 1

   * - cell
     - pin
     - points (x, y in um)
   * - yadek_div23pt_1
     - Q, CK, DC
     - Q (0.24, 1.05) (0.72, 1.05); CK (2.64, 0.63) (2.64, 1.05); DC (8.88, 1.47) (8.88, 1.89)
   * - yadek_div23hd_1
     - Q, CK, MC
     - Q (0.24, 1.05) (0.24, 1.47) (0.24, 1.89); CK (4.56, 1.47) (5.04, 1.47); MC (4.56, 1.05) (5.04, 1.05)

yadek_div23pt_1
~~~~~~~~~~~~~~~

.. figure:: figures/yadek_div23pt_1.png

   yadek_div23pt_1 drawn in full, 18 sites. Made by ``make figures``.

From left to right the cell holds the output inverter and DFF1's first stage, DFF1's stages 2 and 3, DFF2's stages 3 and 2, and DFF2's first stage at the right edge, because no lane can pass its three joined gate columns (C1, DC and C2). Every crossing of the gap is a lane on 1.05 or 1.47. Two nets, C1 and C2, must cross the whole of DFF2, where the B2 strap and the clock columns leave room for one lane only, so both run in GatPoly above the pMOS strips (y = 2.71 to 2.85), and every pMOS they pass keeps its Activ top at 2.35. The four clocked nMOS gates are tied by GatPoly under the nMOS strips (y = 0.09 to 0.22), beneath the VSS rail, and node m2 is linked in Metal1 above the pMOS strip. A version without GatPoly outside the gap loses C1 and C2; with a third lane on an eight-track template the cell would still be about 20 sites wide.

The schematic keeps an nMOS on DC in the pull-down of DFF2's first stage beside the pMOS switch, because with the switch alone the three-pMOS branch lost its ratioed fight with the pull-down nMOS and the cell divided by 2 in both modes in a schematic run. In a schematic run with 5 fF on Q, the 20-site floorplan's order miscounted in divide-by-2 at 1 GHz at typ_1p20V_25C: while CK is high, C2 falls, MP5 turns on and node m2, charged during CK low, shares its charge onto A2. The cell as drawn has the clocked pMOS next to A2, which removes that path.

yadek_div23hd_1
~~~~~~~~~~~~~~~

.. figure:: figures/yadek_div23hd_1.png

   yadek_div23hd_1 drawn in full, 22 sites (10.56 x 2.94 um, 37.86 um2 on the bounding box as ``spec.area_yadek_div23hd_1`` measures it). Made by ``make figures``.

Lanes alone cannot wire this cell. Over all 5,040 orders of its seven stages, at least one stage's Metal1 output strap must be passed by three nets, and the gap holds two lanes. The 26-site floorplan therefore took every inner output across the gap as a GatPoly jumper beside the strip ends, at about 0.44 um each. The cell as drawn takes two long nets out of the gap instead. Z2 runs in GatPoly above the pMOS strips (y = 2.71 to 2.85) from a riser at the right edge to both Z2 columns, so every pMOS ends at 2.35; this lets the output inverter stand at the left edge beside DFF1's first stage, where Q has a short way to go. MC runs in GatPoly under the nMOS strips (y = 0.09 to 0.22) from the clamp to a riser between the two flip-flops, so every nMOS that it passes starts at 0.58 um or higher, and DFF1's stage 2 and 3 nMOS are 0.38 um wide (a schematic run with 0.33 um divided as fast as the floorplan's 0.52 um). One jumper is left. The CK and MC pins stand between the flip-flops. The header (MH) and the clamp share DFF1's first stage with the data devices, and X1's only pull-up is the first stage's pMOS stack from the virtual supply.

What remains
~~~~~~~~~~~~

* Both dividers miss the area row's stretch figure (31.6 um2).
* The jumper, and the GatPoly wires above and below the strips, are judged by the kit's DRC only: ``Cell.lane_problems`` knows the two lanes, the strips' gates and joined columns, not GatPoly drawn with ``Cell.gatpoly``.

Magic and the mask hints
------------------------

Magic 8.3.629 keeps only the first rectangle of a ``MASKHINTS_PSD`` property set by the ``property`` command, and saves the property empty. The generator therefore writes the hints into the saved ``.mag`` file and reloads it before the GDS and LEF are written, because Magic reads the whole property from a file.

Cell size in the sign-off
-------------------------

The site LEF ``lef/yadek7t.lef`` is part of the locked specification, so the row height of 2.94 um is fixed. ``signoff run`` holds every cell's LEF SIZE to its prBoundary and to whole sites of that site (check ``lef``), and the generator checks the same before any sign-off runs.

The size rows of the specification read the bounding box of all layers, which is how ``signoff run`` measures a cell. For a row cell that box is 3.56 um high: the NWell reaches 0.42 um above the top edge and the VSS rail reaches 0.20 um below the bottom edge. The outline-height rows allow 3.56 um, which keeps every cell to one row, and the area rows keep their numbers on the same basis.

.. list-table::
   :header-rows: 1

   * - cell
     - boundary (um)
     - area in the boundary (um2)
     - bounding-box height (um)
     - bounding-box area (um2)
     - area row
   * - yadek_dfftspc_1
     - 5.76 x 2.94
     - 16.93
     - 3.56
     - 20.92
     - at most 21.0 (met); stretch 15.8 (missed)
   * - yadek_tap_1
     - 1.44 x 2.94
     - 4.23
     - 3.56
     - not reported (no area row)
     - none
   * - yadek_fill_1
     - 0.48 x 2.94
     - 1.41
     - 3.56
     - not reported (no area row)
     - none

The figures are from ``make test`` on the commit that added this table (``build/signoff/yadek/report.json``: ``spec.height_CELL`` and ``spec.area_yadek_dfftspc_1``; ``CELL.area_um2`` is the area inside the boundary). The flip-flop's row was measured again on the bounding box of its GDS from ``make cells`` when the cell grew to 12 sites. Its pSD reaches 0.075 um past the left edge and 0.04 um past the right one, so the box is 5.875 um wide and the cell meets the area row by 0.08 um2. yadek_dffetspc_1 is 20.77 um2 on the same basis.

Cell abstracts
--------------

The LEF of each cell is written by ``yadek.views.cell_lef`` from the GDS that Magic wrote, not by Magic's ``lef write``. Every pin is exactly the Metal1 that its label touches, and all other Metal1 is one obstruction, so no GatPoly, Activ or Cont reaches a router. Class, pin directions and uses, and the antenna gate and diffusion areas are taken from the LEF that Magic writes beside the script (``build/magic/NAME.lef``), in the kit's form (``ANTENNAMODEL OXIDE1``, ``LAYER Metal1``). The file is LEF 5.8 without ``NOWIREEXTENSIONATPIN``, which OpenROAD reports as obsolete (LEFPARS-2008). ``tests/test_views.py`` refuses an abstract that names a layer below Metal1 and reads every committed LEF into OpenROAD with the kit's technology LEF, failing on any warning.
