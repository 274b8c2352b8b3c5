Design review
=============

This table follows each finding of the plan's design review and of the second review of the plan to the test or run that covers it in the project. A finding whose test belongs to a part that is not built yet has a row in ``signoff/pending`` under the key shown.

Design review of the first-release plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - An nMOS gate starting below y = 0.27 puts its end cap outside the cell, so facing cells across VSS short two gates.
     - high
     - nMOS Activ under a gate lies within 0.27 to 0.99, and the generator refuses any gate outside its band.
     - ``tests/test_layout.py`` (gates 0.01 outside each band edge, and on the edges); ``signoff run`` abutment of every cell pair in flipped rows.
   * - 2
     - Two tap cells at one x in rows sharing VSS leave their pSD islands 0.30 apart, under pSD.b.
     - high
     - The island stays 0.16 above the bottom edge.
     - ``signoff run`` abutment, which places the tap cell against itself across VSS; ``signoff run`` routed, whose DRC covers the divide-by-8/9 block, where every row's tap stands at the same x (``doc/block.rst``).
   * - 3
     - The block was routed before its cells had layouts, and GDS is never committed.
     - high
     - Every cell is laid out first; ``make`` builds the GDS from the sources.
     - ``.ci/run`` on a clean clone, which builds and extracts every cell, then routes the block from those GDS files (``make block``) before ``signoff run`` routed.
   * - 4
     - The header divider in divide-by-2 cannot follow Q1+ = Q2.
     - high
     - The node that DFF2 reads is clamped to Q1 = 1; the model is Q1+ = Q2 | M.
     - ``signoff run`` logic judges yadek_div23hd_1 against its model (Q1+ = Q | MC in Liberty and Verilog) through every input vector and state, both directions of MC included. The ``mode_change`` bench drops MC at 8 phases of one CK period in states 10 and 11 from DFF1's gated nodes at 0 V, and the row ``mode_change_errors`` holds the count of runs off the model at 0 at both corners. ``tests/test_header_benches.py`` checks the model's judgement on made-up waveforms, a count one short included.
   * - 5
     - The floating-node deck counted a gate of unknown level as conducting, so the removed-clamp fault could never fail.
     - high
     - Two-valued switch-level evaluation with charge retention from 8 fixed start states. The deck flags a node that some whole clock cycle of the last four leaves joined to neither supply, which is stricter than a node that never reaches a supply: without its clamp, X1 of yadek_div23hd_1 is still pulled down in every other divide-by-2 cycle, while Q = 1, so the looser reading could not catch the removed clamp either.
     - The ``removed_clamp`` fault of ``signoff run`` (the deck flags ``div2 X1 FLOATING`` on the patched cell); ``tests/test_floating_nodes.py`` holds a TSPC stage restored every cycle (not flagged), a gated stage with no clamp (flagged) and a gated stage with its clamp (not flagged); ``make decks`` reports no FLOATING node on the library, and ``make kit-findings`` none on sg13g2_stdcell.
   * - 6
     - The block used no yadek_inv_1, so the routed check could not pass.
     - medium
     - The clock input passes yadek_inv_1 before yadek_buf_4.
     - ``signoff run`` routed, which requires every row cell in the block; ``block/div89/kept.py`` fails the flow when an instance of ``div89.v`` is missing from the routed netlist (``tests/test_block.py``).
   * - 7
     - Benches at two corners and the study repeating them came to about 80 minutes of CI on two cores.
     - high
     - The study reads the benches' figures; searches have fixed step counts; characterisation stays under 1,500 runs.
     - The CI time under ``taskset -c 0,1`` is given in each closing note. The full budget is pending (``review:7``) until characterisation and benches exist.
   * - 8
     - A stage's output strap cuts both pin tracks in the gap, and only one Metal1 wire passes a stage above or below its Activ.
     - high
     - Crossings run in GatPoly through the gap; the divider floorplans are drawn first.
     - The flip-flop crosses X and Z in GatPoly. The floorplans of both dividers are drawn (``doc/template.rst``, Divider floorplans) and pass ``signoff run`` drc, abutment and lvs against their draft schematics; yadek_div23hd_1 needs GatPoly jumpers beside the strip ends, because lanes alone leave three nets at one output strap in every stage order.
   * - 9
     - In a block, the facing row closes the tap cell's notch into a pSD hole of at most 0.17 um2, under pSD.l.
     - high
     - The plan widened the notch to 0.36 by 0.70. The project goes further: a notch open to the top edge leaves a 0.14 um pSD neck against a facing tap two sites along, so the tap cell has a closed hole of 0.82 x 0.42 um (0.34 um2) instead.
     - ``signoff run`` abutment of the tap cell with itself across VDD; ``tests/test_layout.py`` checks the hole's area in the written GDS; ``signoff run`` routed, whose DRC covers the block's taps stacked across VDD and VSS.
   * - 10
     - One 0.40 um rail serves two rows; the 8/9 block draws about 0.72 mA.
     - medium
     - Power straps at a pitch set from the measured supply current.
     - ``make block-supply``, which ``make test`` runs: the supply current of each instance at 2.5 GHz (``block/div89/supply.py``), and every Metal1 rail segment of the routed block against 0.2 mA (``block/div89/rails.py``, which fails above it). The figures are in ``doc/block.rst``; ``tests/test_block.py`` tests the segment sums and ``tests/simulation/test_block_supply.py`` compares one instance's current with a second simulation. The currents come from the cells' extracted netlists joined by ideal wires; the 8/9 bench on the routed block's extraction is pending (``yadek:spec:div89_*``).
   * - 11
     - A deck exited non-zero on any finding, so ``make`` stopped on the kit's cells.
     - high
     - Decks exit 0, 1 or 2; ``make kit-findings`` accepts 1.
     - ``tests/test_pin_access.py`` runs the pin-access deck to each exit status (0 on a clean cell, 1 on an off-track pin, 2 on a garbled GDS, a missing LEF, a missing template and the kit name nokit). ``make kit-findings`` accepts the kit's findings, and ``make test`` runs the deck on sg13g2_stdcell again and compares it with ``doc/kit_findings.rst``. ``tests/test_floating_nodes.py`` and ``tests/test_header_taps.py`` run the floating-node and header-tap decks to the same exit statuses (a garbled GDS, a missing template, a mode file naming a pin the cell lacks and the kit name nokit exit 2).
   * - 12
     - A pMOS switch passing a low stops at its threshold.
     - high
     - The switch passes a high; DFF2 drives the low.
     - The ``switched`` bench prints the highest low and the lowest high of the node that the DC switch feeds (m2) and of A2, in each mode at both corners, against the rows of ``doc/cells.rst``. The floorplan's order let m2 share its charge onto A2 while CK was high, and the cell miscounted in divide-by-2; the clocked pMOS now sits next to A2.
   * - 13
     - A late mode change gives a wrong or missing edge rather than a push-out.
     - high
     - Mode inputs are bisected on whether Q follows the model, after a bracket check.
     - The setup and hold of DC and MC are bisected on whether Q follows the model over two lead-in edges from power-up and the next three edges, at the lightest load (``yadek.characterise``, Divider and HeaderDivider), MC's also from DFF1's gated nodes at 0 V, and ``signoff run`` arcs holds both cells to them. ``tests/test_characterise.py`` refuses a bracket that holds no fail and checks the start, lead-in and load of each run.

Second review of the plan
-------------------------

These cases were found by reading the plan; none was simulated by the reviewer. Each was worked through again against the rule table or the plan before it was entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 40 26 30

   * - #
     - case
     - answer
     - test or run
   * - 1
     - In divide-by-2 the clamp holds DFF1's output node at VDD, and DFF1's output pMOS can conduct backwards from it into the virtual supply, so DFF1 keeps drawing charge that the header share does not count.
     - Holds for the plan. The header share must count the clamp's charge with the header's, and no conducting path may lead from the clamped node to the virtual supply while MC = 1.
     - The clamp holds X1, the first-stage output, whose only pull-up is the stage's pMOS stack from the virtual supply. The ``clamp`` bench gives the charge through the clamp over 32 cycles in divide-by-2 and the virtual supply's voltage at the end, both held by rows of ``signoff/yadek.toml`` at both corners; ``header_share_pct`` counts the clamp's charge with the header's. ``tests/simulation/test_second_method.py`` compares both charges with a run in which the header and the clamp draw from supplies of their own.
   * - 2
     - The 8/9 bisection only searches upwards from a passing point, so it can pass above a band of lower frequencies where the header divider miscounts.
     - Holds for the plan. After the bisection, the bench also runs both ratios at a fixed list of lower frequencies and reports the highest frequency up to which all pass.
     - Pending (``review2:2``).
   * - 3
     - The gap (0.62 um) cannot hold a GatPoly wire and a contact row together (0.75 um), nor pass a column of split gates (0.49 um needed, 0.26 left).
     - Holds. The true capacity and the Activ heights that allow two lanes are stated in ``doc/template.rst``; the flip-flop is drawn to them.
     - ``tests/test_template.py`` (the arithmetic against the rule table, and each lane bound and 5 nm past it); ``Cell.lane_problems`` holds every lane of the divider floorplans to it, and both floorplans pass the kit's DRC in ``signoff run``.
   * - 4
     - No bench leaves divide-by-2 after DFF1 has fully discharged.
     - Holds for the plan. The 8/9 bench and the MC setup runs also start from MC = 1 with DFF1's gated nodes at 0 V and check the first count.
     - The MC setup and hold of yadek_div23hd_1 run twice, the second time from DFF1's gated nodes and the virtual supply at 0 V (``yadek.characterise``, HeaderDivider), and Liberty takes the later figure; the ``mode_change`` bench starts from the same nodes. The 8/9 bench's start runs are pending (``review2:4``) until the routed block exists.
   * - 5
     - The 8/9 rows can be met on extracted cells joined by ideal wires.
     - Holds for the plan. The div89 bench simulates the netlist extracted from the routed block's GDS, wiring included.
     - Pending (``review2:5``).

Review at the first landing
---------------------------

The template, the generator and the flip-flop had landed when the changed parts of the plan were read again. Finding 18 came from the first landing's pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 14
     - With the clamp on Q1b and DFF1's stages 2 and 3 gated, Y leaks to 0 in divide-by-2, and a fall of MC during CK high in state 10 lets the stage-3 pMOS raise Q1b, so the cell counts one cycle short.
     - high
     - The header feeds only DFF1's first stage and the clamp holds X at VSS; stage 2 stays precharged and stage 3 drives Q1b to 0 from VDD.
     - The ``mode_change`` bench drops MC at 8 phases of one CK period at 1 GHz in states 10 and 11, from DFF1's gated nodes and the virtual supply at 0 V, at both corners; the row ``mode_change_errors`` holds its count of runs off the model at 0. The 8/9 bench raising MODE at each counter phase is pending (``review:14``) until the routed block exists.
   * - 15
     - With the clamp on Q1b, a rise of MC during CK high in state 01 drains the virtual supply through the stage-3 pMOS and the clamp once in every divide-by-9 period.
     - medium
     - The clamp on X meets no pull-up from VDD; its charge is counted in the header share.
     - The clamp is on X1 and meets no pull-up from VDD. The ``clamp`` bench and the specification's header-share row (``toggle_div23hd.header_share_pct``, which counts the clamp's charge with the header's) judge it at both corners.
   * - 16
     - A GatPoly lane on pin track 1.05 next to a split nMOS gate with its Activ top at 0.79 ends 0.015 from the gate's end cap, and two lane contacts in one column leave 0.12 of GatPoly space.
     - medium
     - The gap rule is stated for each kind of column, and lane contacts in one column are offset in x.
     - ``tests/test_template.py`` (each bound and 5 nm past it, at both lanes, and the contact offset in both lane orders); ``Cell.lane_problems`` refuses a lane that breaks the rule. The offset is 0.435 um, not the plan's 0.434, which leaves 179.9 nm on the 1 nm grid. Both dividers pass the kit's DRC in ``signoff run``.
   * - 17
     - Holding MODE at 0 for 2 us before the 8/9 start runs costs thousands of input cycles each, so CI would reach about 83 minutes on two cores.
     - high
     - The start is set by ``.ic``, MODE rises at each counter phase in one transient a corner, and the 8/9 bench has its own line in the CI budget.
     - Pending (``review:17``): the CI time of the 8/9 bench is measured when it lands.
   * - 18
     - ``signoff run`` measures a cell's height at the bounding box of all layers, so height rows at 2.94 um could never pass.
     - medium
     - The site LEF is locked; the outline-height rows allow 3.56 um on the bounding box; the area rows read the bounding box.
     - ``signoff run`` lef (SIZE against the prBoundary and whole sites) and the spec height rows, which pass for every drawn cell; ``signoff lock``. The figures are in ``doc/template.rst``.

Review after the first release's cells
--------------------------------------

All eleven cells, the three decks and the routed block had landed when the changed parts of the plan (the 8/9 bench, the CI table, the decks' gate and the study) were read again. Findings 19 and 20 came from that landing, and finding 25 from a synthesised design routed on the library's platform.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 19
     - The decks' six rows in the locked specification needed a ``signoff`` bench, which must simulate the netlist that the command hands it, so the command refused their figures.
     - medium
     - The decks left the locked specification and gate CI through ``make decks``, which fails on any finding.
     - ``make test`` runs ``make decks``; the four planted faults of ``signoff run`` faults each make it fail.
   * - 20
     - The 8/9 bench as first built took 39 runs and about 88 minutes on two cores.
     - high
     - A fixed list of points from 1.0 GHz to the stretch, two judged periods of each ratio, a step of T/100, the points in one pool.
     - Pending (``review:20``) until the 8/9 bench lands.
   * - 21
     - The study read ``signoff``'s report before ``signoff run`` had written it.
     - high
     - The study runs after ``signoff run`` and refuses a missing, incomplete or older report.
     - Pending (``review:21``) until the study lands.
   * - 22
     - The CI budget did not close with the 8/9 bench and the study.
     - high
     - A 55-minute budget with its lines, the list capped at the stretch, a six-step reference bisection.
     - Pending (``review:22``): the CI time of each part is given in the closing note of every landing.
   * - 23
     - A rise of MODE acts at a clock phase of its own only in counter state 00, and the four-phase run fed no row.
     - medium
     - Every point raises MODE in state 00 at a fixed phase; the four-phase run prints ``mode_errors_pt`` and ``mode_errors_hd``.
     - Pending (``yadek:spec:div89_*`` and ``review:23``): the locked rows div89_mode_errors_pt and div89_mode_errors_hd wait for the 8/9 bench.
   * - 24
     - Equation (1) was read at a 6 fF load, while the toggle benches load Q with one CK pin.
     - low
     - Equation (1) takes its delays from the toggle bench at its own load and slew.
     - Pending (``review:24``) until the study lands; the toggle benches already print the delays they use.
   * - 25
     - A synthesised design routed on the library's platform fails NW.c at row ends, because the NWell band stops at the cell's side edge.
     - high
     - The NWell band runs from x = -0.24 to the width plus 0.24.
     - Pending (``review:25``): the template still ends the band at the side edges.

Defects found after the first release's cells
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 26
     - At the Liberty's 5 ns CK transition both flip-flops took a change of D during CK high, and CK to Q tripled at the Liberty's minimum low pulse.
     - high
     - D moves in either phase in the transition search; pulse widths use the 10 % push-out.
     - ``tests/simulation/test_clock_limits.py``
   * - 27
     - QN was an inverter on Q, so CK to QN followed Q's load: 826 ps with Q at 24 fF against 468 ps in the table for yadek_dffetspc_1 at slow_1p08V_125C.
     - high
     - QN is driven from the stage-3 node through an inverter of its own; both flip-flops are 12 sites.
     - ``tests/simulation/test_output_loads.py``
   * - 28
     - yadek_div23pt_1's tables ended Q's slowest fall at the fall of CK (545 against 648 ps), and its leakage took states from operating points that the clocked cell never holds (39 against 109 uA).
     - high
     - CK stays high 2 ns in the dividers' tables; leakage comes from clocked runs.
     - ``tests/simulation/test_divider_conditions.py``
   * - 29
     - The documents named two corners without saying that no other is claimed, gave single constraints without their edge rate, and left the block's constraints unexplained.
     - low
     - The characterisation page, the README and the block page state each limit once.
     - Documents only
   * - 32
     - At the Liberty's 3.18 ns CK transition yadek_dfftspc_1 pulsed Q and QN across VDD/2 in each capture keeping Q low.
     - high
     - The transition search holds both outputs of each keeping capture on their side of VDD/2.
     - ``tests/simulation/test_clock_limits.py``
   * - 35
     - At 20 MHz and the Liberty's CK transition, both dividers put extra edges on Q.
     - high
     - The dividers' transition search runs at 50 ns with 1 and 24 fF on Q and counts every crossing of VDD/2.
     - ``tests/simulation/test_divider_conditions.py``
