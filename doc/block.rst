Divide-by-8/9 block
===================

The block ``yadek_div89`` holds two divide-by-8/9 prescalers built from yadek cells, one for each divide-by-2/3 cell. Each prescaler is a divide-by-2/3 cell followed by two asynchronous divide-by-2 stages, each a flip-flop with QN on D that is clocked by the previous stage's Q. The mode input of the 2/3 cell is

    M = !(MODE & !(QA | QB))

so that the cell divides by 3 once in every output period while MODE is 1 (divide by 9) and always by 2 while MODE is 0 (divide by 8). Both prescalers share the clock input CK, which passes ``yadek_inv_1`` and one ``yadek_buf_4`` before it reaches the two CK pins, and the mode input MODE. The dividers do not depend on the clock's polarity.

The structural netlist is ``block/div89/div89.v``, the constraints are ``block/div89/div89.sdc`` (CK at 2.5 GHz), and the flow configuration is ``block/div89/config.mk``. The generated clocks of these constraints follow the rising edge of CK, while the 2/3 cells are clocked on its falling edge through ``clock_inv``, so STA with them reports setup violations on DC and MC that the block does not have. The block's speed is to be judged by the transistor-level 8/9 bench on the routed extraction, which is not built yet (``yadek:spec:div89_*`` in ``signoff/pending``). The block is placed and routed by OpenROAD-flow-scripts with the project's platform in ``platform/yadek/``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CK
     - input
     - input clock of both prescalers
   * - MODE
     - input
     - 1 divides by 9, 0 divides by 8
   * - QPT
     - output
     - output of the prescaler with ``yadek_div23pt_1``
   * - QHD
     - output
     - output of the prescaler with ``yadek_div23hd_1``

Instances
---------

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - connections
     - role
   * - clock_inv
     - yadek_inv_1
     - A = CK, Y = ck_n
     - clock input
   * - clock_buf
     - yadek_buf_4
     - A = ck_n, X = ck_buf
     - clock driver of both 2/3 cells
   * - pt_div23
     - yadek_div23pt_1
     - CK = ck_buf, DC = pt_dc, Q = pt_q
     - divide by 2 or 3
   * - pt_stage_a
     - yadek_dffetspc_1
     - CK = pt_q, D = QN = pt_qa_n, Q = pt_qa
     - first divide-by-2 stage
   * - pt_stage_b
     - yadek_dffetspc_1
     - CK = pt_qa, D = QN = pt_qb_n, Q = QPT
     - second divide-by-2 stage
   * - pt_nor
     - yadek_nor2_1
     - A = pt_qa, B = QPT, Y = pt_idle
     - !(QA | QB)
   * - pt_nand
     - yadek_nand2_1
     - A = MODE, B = pt_idle, Y = pt_dc
     - M
   * - hd_div23
     - yadek_div23hd_1
     - CK = ck_buf, MC = hd_mc, Q = hd_q
     - divide by 2 or 3
   * - hd_stage_a
     - yadek_dfftspc_1
     - CK = hd_q, D = QN = hd_qa_n, Q = hd_qa
     - first divide-by-2 stage
   * - hd_stage_b
     - yadek_dfftspc_1
     - CK = hd_qa, D = QN = hd_qb_n, Q = QHD
     - second divide-by-2 stage
   * - hd_nor
     - yadek_nor2_1
     - A = hd_qa, B = QHD, Y = hd_idle
     - !(QA | QB)
   * - hd_nand
     - yadek_nand2_1
     - A = MODE, B = hd_idle, Y = hd_mc
     - M
   * - tie
     - yadek_tie_1
     - HI = tie_hi, LO = tie_lo
     - constant levels
   * - spare_nand
     - yadek_nand2_1
     - A = tie_hi, B = tie_lo, Y = spare_y (no load)
     - spare gate

The mode logic has no constant input, so the tie cell holds the inputs of a spare NAND2 placed beside it. The spare gate allows a metal-only change of the mode logic, and the tie cell keeps its inputs from floating until then. Its output stays high and it draws leakage only. Taps (``yadek_tap_1``) and fill (``yadek_fill_1``) are added by the flow.

The flow keeps the netlist as written. It starts from the netlist (``SYNTH_NETLIST_FILES``), so no synthesis runs, and ``block/div89/keep.tcl`` marks every instance and signal net dont_touch before the floorplan, so no buffer is inserted or removed and no cell is resized. Clock tree synthesis is given the input net alone (``CTS_ARGS = -clk_nets CK``), which has one sink, so it inserts nothing. After the flow, ``python3 -m block.div89.kept`` compares the instances of ``6_final.v`` with those of ``div89.v`` and fails (exit 1) on any instance that is missing, added or of another cell; a netlist that is missing or holds no instance is an error (exit 2).

Platform
--------

The platform reads the kit's technology LEF by its path under ``$PDK_ROOT`` and the library's own site LEF, cell LEF, Liberty (``lib/yadek_typ_1p20V_25C.lib``) and GDS (``build/gds``). No kit cell is used. The kit's KLayout technology names its layer map by a relative path, so ``platform/yadek/klayout.mk`` writes a copy with the absolute path to ``build/platform/sg13g2.lyt``. The kit's layer map puts pins on datatype 2 and pin names on datatype 25.

.. list-table::
   :header-rows: 1

   * - concern
     - file
     - setting
   * - views, cells
     - ``config.mk``, ``cells.mk``
     - site ``yadek7t``; tie cell ``yadek_tie_1`` (HI, LO); only buffer ``yadek_buf_4``; only fill cell ``yadek_fill_1``
   * - tracks
     - ``make_tracks.tcl``
     - see the table below
   * - rows and taps
     - ``tapcell.tcl``, ``check_rows.tcl``, ``check_taps.tcl``
     - core origin on the grid, rows alternating R0 and MX, taps by the tap policy
   * - power grid
     - ``pdn.tcl``
     - Metal1 rails, Metal4 and Metal5 straps
   * - routing
     - ``fastroute.tcl``, ``setRC.tcl``
     - Metal2 to Metal5, wire RC from the technology LEF

.. list-table::
   :header-rows: 1

   * - layer
     - preferred direction
     - tracks (um)
   * - Metal1, Metal3, Metal5
     - horizontal
     - y = 0.21 + 0.42 j
   * - Metal2, Metal4
     - vertical
     - x = 0.24 + 0.48 i
   * - TopMetal1
     - vertical
     - x = 1.64 + 3.28 i
   * - TopMetal2
     - horizontal
     - y = 2.0 + 4.0 j

Metal1 to Metal5 have the pitches of the technology LEF (0.42 horizontal, 0.48 vertical), with the template's offsets. The top metals take the LEF's pitches and offsets. The die starts at (0, 0) and the core origin at (4.80, 5.88), a multiple of 0.48 in x and of the row height (2.94 = 7 x 0.42) in y, because OpenROAD moves a core origin that is not a whole number of rows from the die. Every pin track of every cell then lies on a routing track. ``check_rows.tcl`` stops the flow if the origin is off the grid, if the block has no rows, or if a row has another site or orientation.

Every row is split into equal parts of at most 38.4 um (80 sites), and a tap cell is placed at the middle of each part, so taps stand at most 38.4 um apart and within 19.2 um of each row end. OpenROAD's ``tapcell`` keeps the row ends free of taps, which the tap policy does not allow, so the platform places the taps itself. ``check_taps.tcl`` measures every row again and stops the flow on a breach. In this block each row of 26.88 um holds one tap, at x = 17.76 to 19.20.

Power grid
----------

The rails are Metal1, 0.40 wide, on every row edge. Metal4 straps 0.44 wide run across the core, a VDD and a VSS strap 1.44 apart, at a pitch of 4.80 um for each net, and reach every rail of their net through a via stack. Metal5 straps at a pitch of 11.76 um join the Metal4 straps and are the block's supply pins.

The pitch is set from the block's supply current. The current of each instance was measured by ``python3 -m block.div89.supply``, the first step of ``make block-supply``: one ngspice transient for each level of MODE of the block's netlist built from the cells' extracted netlists (``build/extracted``, written by ``signoff extract``), joined by ideal wires, at the typical corner (tt, 1.20 V, 25 C), CK at 2.5 GHz from an ideal source with 20 ps edges, a 2 ps step, and the average of each instance's own supply source over 72 input cycles after 18 cycles of settling. The tie cell and the spare gate never switch and are left out. In both runs QPT and QHD divided by 8 (MODE = 0) and by 9 (MODE = 1) in every output period of the averaging window, as a second run of the same two decks with the outputs written showed.

.. list-table::
   :header-rows: 1

   * - instance
     - MODE = 1 (uA)
     - MODE = 0 (uA)
   * - clock_inv
     - 22.79
     - 22.79
   * - clock_buf
     - 104.08
     - 102.70
   * - pt_div23
     - 87.43
     - 84.98
   * - pt_stage_a
     - 56.28
     - 55.39
   * - pt_stage_b
     - 48.95
     - 47.16
   * - pt_nor
     - 2.27
     - 2.28
   * - pt_nand
     - 1.65
     - 0.01
   * - hd_div23
     - 32.71
     - 29.57
   * - hd_stage_a
     - 18.20
     - 20.47
   * - hd_stage_b
     - 7.54
     - 8.48
   * - hd_nor
     - 2.28
     - 2.29
   * - hd_nand
     - 2.59
     - 0.01
   * - block
     - 386.8
     - 376.2

``python3 -m block.div89.rails`` then cuts every rail of the routed block at the straps of its net and adds, for each segment, the current of the cells that touch it, each cell's current taken to enter the rail evenly over its width. The worst segment carries 0.106 mA, on the VDD rail at y = 8.82 between the straps at x = 7.44 and 12.24 (MODE = 1), almost all of it from clock_buf, against the limit of 0.2 mA. The segment sum is an upper bound, because a segment with a strap at each end passes part of its current to each. On the same basis a window of 4.80 um on a rail shared by two rows can never collect more than 0.18 mA in any placement (clock_buf and 0.96 um of clock_inv in one row, clock_inv and 3.36 um of yadek_div23pt_1, the densest of the other cells, in the other), so the pitch holds when the placement changes. ``make test`` runs ``make block-supply`` on every build, and ``rails.py`` exits 1 when a segment carries more than 0.2 mA and 2 when its inputs are missing or do not parse.

The slow corner was not run for this figure. Its 1.6 GHz row at 1.08 V draws less charge per second than the typical 2.5 GHz row.

Results
-------

``make block NUM_CORES=3`` runs the flow to ``build/block/6_final.odb`` and ``build/block/6_final.gds`` (OpenROAD-flow-scripts' ``finish`` target from ``$FLOW_HOME``, with its work folder in ``build/block/work``), checks the final netlist, and copies the results with ``6_final.def`` and ``6_final.v`` to ``build/block``. The placement and the detailed router's seed (``OR_SEED = 1``) are fixed, and two runs gave the same routed database. Nothing under ``build/`` is committed.

The figures below come from one run of ``make block NUM_CORES=4`` on the 12-site flip-flops, whose logs are in ``build/block/work/logs/yadek/div89/base``, and from the ``signoff run`` of ``make all`` on the commit that took the dividers' leakage from clocked runs.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - die
     - 36.48 x 29.40 um
     - ``DIE_AREA``
   * - core
     - 26.88 x 17.64 um, 56 sites by 6 rows
     - ``CORE_AREA``
   * - instances
     - 14 of the netlist, 6 taps, 196 fill cells
     - ``6_final.def``
   * - utilisation
     - 42 % (198 um2 of cells and taps)
     - ``6_report.log``, ``report_design_area``
   * - wire length
     - 147 um (Metal2 50, Metal3 85, Metal4 10)
     - ``5_2_route.log``
   * - router violations
     - 0 (0 after the first iteration)
     - ``5_2_route.log``, ``DRT-0199``
   * - flow time
     - 51 s wall with ``NUM_CORES=4``, of which 13 s in the flow's steps
     - ``time make block NUM_CORES=4``, and the flow's summary of its steps
   * - routed check
     - every row cell used; LVS 139 devices match; KLayout DRC no violation
     - ``signoff run signoff/yadek.toml --only routed``

.. figure:: figures/div89.png

   The routed block: Activ, Metal1 to Metal5 and the cell boundaries. Made by
   ``klayout -zz -r yadek/picture.py -rd gds=build/block/6_final.gds -rd png=doc/figures/div89.png -rd width=1400 -rd view=block``.
