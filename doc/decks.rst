QA decks
========

The QA decks judge a cell library for routability and for dynamic-logic hazards. They are KLayout Python scripts under ``decks/``, run in batch, and read every rule value by its key from the kit's rule table (``sg13g2_tech_default.json``). Each writes a KLayout report database, with a marker for every finding, and a short text report.

.. list-table:: Exit status of every deck
   :header-rows: 1

   * - status
     - meaning
   * - 0
     - the deck ran and flagged nothing
   * - 1
     - the deck ran and flagged something
   * - 2
     - the deck cannot run: a GDS, LEF, template, technology LEF or mode file that is missing or unreadable, a cell of the LEF that the GDS lacks, a macro with no pins, a cell with no transistors, a mode that holds a pin the cell lacks as an input, an unknown kit, or any other error

Pin access
----------

``decks/pin_access.py`` finds, for every signal pin of every cell, the on-grid Metal2 access points. A point is a crossing of a Metal2 track with a pin track at which a Via1 (V1_a square) is enclosed by the pin's own Metal1 by V1_c on two opposite sides and V1_c1 on the other two, either way round. It is legal when its Metal2 landing (Mn_a wide across the track, V1_a and twice V1_c1 long along it) keeps Mn_b from every Metal2 shape of the cell and its cut keeps V1_b from every Via1 of the cell. The pins come from the LEF (Metal1 rectangles of every pin whose USE is not POWER or GROUND); the pin's own Metal1 is the GDS Metal1 (8/0) that touches them, and Metal2 (10/0) and Via1 (19/0) come from the GDS as well. Distances to Metal2 and Via1 shapes are taken to their bounding boxes, corner to corner.

.. list-table:: Flags
   :header-rows: 1

   * - flag
     - a pin or cell is flagged when
   * - OFF_TRACK
     - no Metal2 track crosses the pin with the Via1 enclosed
   * - BLOCKED
     - tracks cross the pin with the Via1 enclosed, but no such point is legal
   * - FEW
     - the pin has fewer than two legal points (so an OFF_TRACK or BLOCKED pin is FEW as well)
   * - CONFLICT
     - the cell has no set of legal points, one for each pin that has any, whose landings keep Mn_b and whose cuts keep V1_b from each other; the pins with the fewest points are placed first in the search

Two points on one Metal2 track and adjacent pin tracks conflict (their landings are 0.13 um apart), while points on adjacent Metal2 tracks never do (0.28 um).

Running it
~~~~~~~~~~

On the library, with the grid of the template (Metal2 tracks x = 0.24 + 0.48 i, pin tracks y = 0.63 to 2.31)::

    make decks

which runs::

    klayout -b -r decks/pin_access.py -rd gds=A.gds,B.gds -rd lef=A.lef,B.lef -rd template=tech/yadek7t.toml \
        -rd report=build/decks/pin_access.lyrdb -rd text=build/decks/pin_access.txt

For a library without a template, such as the kit's, the grid comes from the Metal1 and Metal2 pitches of a technology LEF, at offset 0 or at half a pitch, and every Metal1 track inside a cell is a pin track::

    klayout -b -r decks/pin_access.py -rd gds=... -rd lef=... -rd kit=ihp-sg13g2 -rd techlef=TECH.lef -rd offset=0

``make kit-findings`` runs it that way on sg13g2_stdcell at both offsets and writes ``doc/kit_findings.rst``; it accepts findings and fails only when the deck cannot run. ``make test`` runs it again and compares the result with the committed page.

Reports
~~~~~~~

The report database (``-rd report``, ``build/decks/pin_access.lyrdb`` by default) opens in KLayout's marker browser over the cell's layout. Category ``access_point`` holds one marker for every legal point, the Via1 box with the pin and its coordinates; categories ``OFF_TRACK``, ``BLOCKED``, ``FEW`` and ``CONFLICT`` hold one marker for every flag. The text report (``-rd text``, and the deck's standard output) has one line a pin and closing counts::

    yadek_buf_4 A points=2 crossings=2
    yadek_dfftspc_1 Q points=2 crossings=2
    off_track = 0
    blocked = 0
    few = 0
    conflict = 0

``crossings`` counts the points with the Via1 enclosed, legal or not; the flags of a pin follow its counts, and a cell with CONFLICT has a line of its own.

In the sign-off
~~~~~~~~~~~~~~~

The library is gated by ``make decks``, which ``make test`` runs and which fails on any finding or on a deck that cannot run. Two planted faults check that the deck catches what it must, each a patch in ``tests/faults/`` that ``signoff run`` applies to a copy of the project before it rebuilds yadek_buf_4 and runs ``make decks``:

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - the deck says
   * - blocked_pin
     - lets a cell draw Metal2 and lays a Metal2 plate over the A pin
     - ``yadek_buf_4 A points=0 crossings=2 BLOCKED FEW``
   * - off_track_pin
     - moves the A pin 0.05 um below its track and drops the generator's own refusal of a pin with no access point
     - ``yadek_buf_4 A points=0 crossings=0 OFF_TRACK FEW``

On the library
~~~~~~~~~~~~~~

Every signal pin of the library has at least two legal points and every cell a legal set, from ``make decks`` on the commit that added this page (the flip-flops' rows from the commit that gave them output stages of their own):

.. list-table::
   :header-rows: 1

   * - cell
     - points a pin
   * - yadek_dfftspc_1
     - Q 2, QN 2, CK 2, D 2
   * - yadek_dffetspc_1
     - Q 2, QN 2, CK 2, D 2
   * - yadek_buf_4
     - A 2, X 4
   * - yadek_div23pt_1
     - Q 2, CK 2, DC 2
   * - yadek_div23hd_1
     - Q 2, CK 2, MC 2

Run time
~~~~~~~~

On the whole of sg13g2_stdcell (84 cells, 283 signal pins) the deck takes 2.6 s at one offset on one core of this machine (``taskset -c 4``), where the kit's ``run_drc.py`` on the same cells, also on one core (``--mp=1``, ``taskset -c 3``, with its default rule set), takes 60.7 s. The kit's deck needs one top cell, so the 84 cells were placed side by side under a top cell of their own for that run; the pin-access deck reads the library GDS as it is.

Against OpenROAD
~~~~~~~~~~~~~~~~

``tests/simulation/test_openroad_pin_access.py`` places one yadek_dfftspc_1 in OpenROAD on the template's tracks (``decks/openroad/pin_access.tcl``), runs the detailed router's ``pin_access`` and lists the instance's Metal1 access points (``decks/openroad/access_points.py``). Of OpenROAD's points, those on a Metal2 track and a pin track are compared with the deck's:

.. list-table::
   :header-rows: 1

   * - pin
     - deck
     - OpenROAD, on the grid
     - OpenROAD, off the grid
   * - Q
     - 2
     - 2
     - 1 (y = 1.26)
   * - QN
     - 2
     - 3
     - 0
   * - CK
     - 2
     - 2
     - 1 (y = 1.26)
   * - D
     - 2
     - 2
     - 1 (y = 1.26)

Every point of the deck is one of OpenROAD's. The one extra on-grid point, QN at (5.52, 2.31), lies on the 0.16 um QN strap, which cannot enclose a 0.19 um Via1: OpenROAD does not ask for the via to sit inside the pin's own Metal1 and adds the via's own Metal1 pad, where the deck, as the plan defines an access point, does. The test holds this: the deck's points are a subset of OpenROAD's on-grid points, and each extra point is a crossing at which the deck finds no enclosure. OpenROAD tries the kit's two Via1 definitions, Via1_XY (Metal1 0.29 x 0.21) and Via1_YY (0.21 x 0.29), which are the deck's two orientations. In the same set-up the flipped (MX) instance gives the same points in the cell's own frame, and on the kit's sg13g2_inv_1 OpenROAD finds one on-grid point for A at Metal2 offset 0 and none at half a pitch, as the deck does (a scratch run of the same script, not committed).

The platform that OpenROAD-flow-scripts ships for the kit (``make_tracks.tcl``) lays Metal1 tracks at a pitch of 0.48 and Metal2 at 0.42, against the technology LEF's 0.42 and 0.48. On those tracks the flip-flop's on-grid points fall elsewhere, so a flow that places yadek cells must make the template's tracks itself. ``make kit-findings`` runs the kit's cells on those tracks as a third grid (``doc/kit_findings.rst``).

Floating nodes
--------------

``decks/floating_nodes.py`` looks for dynamic nodes that nothing restores. It extracts the transistor netlist of every cell from its GDS with KLayout's netlist extraction, deriving sg13_lv_nmos and sg13_lv_pmos as the kit's LVS deck does (Activ, GatPoly, pSD, NWell and ThickGateOx, with source and drain diffusion butted against a tie joined to it). Nets take their names from the Metal1 and Metal2 labels, and two pieces with one label count as one net. When a schematic is given (``-rd spice``), every other net takes the name of the schematic net that a device-by-device match from the labelled nets assigns to it, and otherwise keeps KLayout's ``$N`` name. A labelled net that reaches only gates is an input, and one that reaches a source or drain is an output.

The modes of a cell come from ``cells/NAME/modes.toml``: the clock pin, and for each mode the inputs held and their levels. An input that a mode leaves free is taken both ways, so each combination is a mode of its own. A cell without a mode file has every combination of its inputs other than the clock as a mode, and its clock is the pin that the Liberty given by ``-rd liberty`` marks ``clock : true``. A cell with neither is evaluated with all inputs static.

Each mode runs a two-valued switch-level evaluation with charge retention for 8 clock cycles from 8 start states at once: every node at 0, every node at 1, and 6 draws of a random generator with the fixed seed 14. A cycle runs from one rising clock edge to the next, so it holds a phase with the clock high and then one with the clock low. In each phase the levels are settled: an nMOS conducts with its gate at 1 and a pMOS with its gate at 0, and a node joined through conducting devices to one supply takes its level. A node joined to both goes to the side whose strongest path is wider, where the strength of a path is that of its weakest device (W/L, with a pMOS counted as half an nMOS, the ratio of their saturation currents at 1.2 V and 25 C) and a tie keeps the old level. A device with its gate on its own drain conducts. A node that no conducting path joins to a supply keeps its level, except in an unpowered domain: a net that reaches VDD only through devices that the mode holds off (such as the header of yadek_div23hd_1 with MC = 1) is unpowered and its floating nodes go to 0, the level they leak to, and a net that reaches VSS only through devices held off goes to 1.

.. list-table:: Findings
   :header-rows: 1

   * - finding
     - a node is reported when
   * - FLOATING
     - in one of the last 4 cycles of some start state, neither phase joins it to VDD or VSS, and it drives the gate of a powered device (one with a source or drain on VDD or on a net that VDD can reach in the mode)
   * - THREE_STATE
     - an output is left off both supplies in the same way; it is reported and not flagged

A TSPC stage passes because every cycle either precharges its dynamic node or joins it to a supply through the stage's own devices. The judged span is a whole cycle and not a phase, since a dynamic node is allowed to hold its charge for one phase.

Running it
~~~~~~~~~~

On the library, ``make decks`` runs::

    klayout -b -r decks/floating_nodes.py -rd gds=A.gds,B.gds -rd template=tech/yadek7t.toml -rd modes=cells \
        -rd spice=cells/A/A.spice,cells/B/B.spice -rd report=build/decks/floating_nodes.lyrdb \
        -rd text=build/decks/floating_nodes.txt

over every cell that holds transistors (the tap and fill cells hold none, and the deck refuses a cell without devices). ``-rd cells=A,B`` picks cells out of a GDS that holds more, and ``-rd kit=ihp-sg13g2`` stands in for the template when there is none.

Reports
~~~~~~~

The report database has the categories ``FLOATING`` and ``THREE_STATE``, each marker holding the node's Metal1 and GatPoly shapes, its mode, the cycle and the first start state that left it floating. The text report has one line a cell, one line a finding (the mode's levels are joined by commas) and closing counts::

    yadek_div23hd_1 devices=26 modes=2
    yadek_div23hd_1 div2 X1 FLOATING start=0 cycle=5
    floating = 1
    three_state = 0

That finding is the removed-clamp fault below. The deck exits 1 on any FLOATING and 0 when there is only THREE_STATE or nothing.

Against ngspice
~~~~~~~~~~~~~~~

With the clamp removed (the removed_clamp fault), X1 of yadek_div23hd_1 in divide-by-2 is pulled down by MN1 only while Q = 1, and in every other cycle it is joined to nothing but the unpowered VV. The deck flags it in cycle 5 of start state 0. The same cell and mode in ngspice (the transistors of the faulted GDS as the deck extracts them, without wiring capacitance, Q loaded with 2 fF, CK at 20 and 2 MHz, 10 cycles at a 20 ps step, cycles 7 to 10 judged; a scratch testbench that is not committed) shows the node drifting while Q = 0, whereas the unpatched cell, with the clamp, holds it:

.. list-table::
   :header-rows: 1

   * - corner
     - CK
     - X1 without the clamp, while Q = 0 (V)
     - drift over one CK-low phase with Q = 0 (V)
     - X1 with the clamp (V)
   * - typ_1p20V_25C
     - 20 MHz
     - -0.447 to 0.128
     - -0.279 to -0.207
     - -0.021 to 0.022
   * - slow_1p08V_125C
     - 20 MHz
     - -0.390 to 0.115
     - -0.261 to -0.176
     - -0.029 to 0.030
   * - typ_1p20V_25C
     - 2 MHz
     - -0.429 to 0.188
     - -0.206 to -0.136
     - -0.020 to 0.021
   * - slow_1p08V_125C
     - 2 MHz
     - -0.350 to 0.197
     - -0.174 to -0.080
     - -0.028 to 0.030

Without the clamp, the fall of Q couples X1 below VSS, and X1 then shares charge with VV (0.20 to 0.68 V) whenever CK is low, so its level is set by coupling and leakage rather than by a supply. The clamped X1 moves only by the coupling of each edge.

Header taps
-----------

``decks/header_taps.py`` checks that every header sits in a tied well. It extracts the transistors as the floating-node deck does, with the wells as nets (NWell joined to N+ ties, the substrate outside the NWell joined to P+ ties). A header is a pMOS with one end on VDD, or an nMOS with one end on VSS, whose other end is an inner net (no gate, no label) that reaches another device's source or drain. By this definition every series device next to a supply in a stack is a header as well, and its well is checked the same way.

.. list-table:: Flag
   :header-rows: 1

   * - flag
     - a header is flagged when
   * - UNTAPPED
     - in a row cell, its well holds no tie of the cell and is not part of the row band, or, in a block (``-rd block=TOP``), the nearest tie in its well lies farther than LU_a (20 um, from the rule table) from its gate

A well is part of the row band when it covers the band's whole height (from the template's NWell bottom, 1.30 um, to the row top for a pMOS, and from 0 to 1.30 um for an nMOS) along a side edge of the cell's prBoundary, so that abutting cells join it and the tap cells of the row tie it. For a library without a template, such as the kit's, a well that touches a side edge counts. In a block, the distance runs from the header's gate to the bounding box of the nearest N+ or P+ tie of the same well net.

Running it
~~~~~~~~~~

``make decks`` runs::

    klayout -b -r decks/header_taps.py -rd gds=A.gds,B.gds -rd template=tech/yadek7t.toml \
        -rd spice=cells/A/A.spice,cells/B/B.spice -rd report=build/decks/header_taps.lyrdb \
        -rd text=build/decks/header_taps.txt

and a placed block is checked with ``-rd gds=BLOCK.gds -rd block=TOP -rd kit=ihp-sg13g2``, which flattens the top cell. On the routed divide-by-8/9 block (``make block``, then ``-rd gds=build/block/6_final.gds -rd block=yadek_div89``) the deck finds 28 headers, the farthest 11.4 um from a tie of its well, and flags none, in 4.2 s. Where a net carries several labels, as the flattened block's nets do, KLayout joins them with commas (``gate=MC,Y``).

Reports
~~~~~~~

The report database holds a ``header`` marker for every header (its gate box) and an ``UNTAPPED`` marker with the gate box and the well for every flag. The text report has one line a cell and one a header, with the header's gate, the net it feeds, the centre of its gate and its tie (``tied_in_the_cell``, ``row_band``, a distance in a block, or ``none``)::

    yadek_div23hd_1 headers=9
    yadek_div23hd_1 pMOS gate=MC rail=VV at=(1.020,2.050) tie=row_band
    untapped = 0

The library's row cells hold no ties of their own, so every header of the library is tied through the row band (21 headers in 9 cells, the header MH of yadek_div23hd_1 among them).

Transistor-level decks in the sign-off
--------------------------------------

``make decks`` runs the floating-node and header-tap decks on the library as well. On the cells as built at the landing that took the decks out of the locked specification, both reported nothing: ``floating = 0`` over 21 modes of 9 cells, and ``untapped = 0``. Two planted faults check the two decks, each a patch of yadek_div23hd_1 that ``signoff run`` applies to a copy before it rebuilds the cell and runs ``make decks``:

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - the deck says
   * - removed_clamp
     - takes the clamp nMOS off X1 and leaves its MC column as bare GatPoly
     - ``yadek_div23hd_1 div2 X1 FLOATING start=0 cycle=5``
   * - untapped_header
     - cuts the NWell so that the header MH stands in an island without a tie
     - ``yadek_div23hd_1 pMOS gate=MC rail=VV at=(1.020,2.050) tie=none UNTAPPED``

Run times
---------

.. list-table:: One core of this machine (``taskset -c 2``), under the load of other runs
   :header-rows: 1

   * - deck
     - library (9 or 11 cells)
     - sg13g2_stdcell
   * - pin_access
     - 4.4 s
     - 5.9 s
   * - floating_nodes
     - 4.5 s
     - 10.4 s
   * - header_taps
     - 4.3 s
     - 6.3 s

Each figure is the wall time of one ``klayout -b`` run, the middle of three, of which starting KLayout takes about 3.8 s on its own. On the kit the pin-access figure is for one of the three grids, and the floating-node deck evaluates 591 modes of 79 cells. In two runs under ``taskset -c 2,3``, ``make decks`` (all three decks on the library) took 12.3 and 16.8 s and ``make kit-findings`` (all three on the kit, the pin-access deck on three grids) 32.4 and 40.1 s, 45 to 57 s together against the 2 minutes that the CI table allows for both on two cores.
