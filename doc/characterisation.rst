Characterisation
================

Every Liberty figure of the library comes from ngspice runs on the netlist that ``signoff extract`` writes for the cell (``build/extracted/NAME.spice``), the same netlist that ``signoff run`` simulates again in its arcs check. ``python3 -m yadek.characterise CELL ...`` runs them, ``python3 -m yadek.liberty`` writes ``build/lib/yadek_CORNER.lib``, and ``make views`` copies the two libraries to ``lib/`` and rewrites the ``specify`` blocks of the Verilog models from the typical one. ``make`` runs all of it.

Corners and runs
----------------

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - VDD (V)
     - temperature (C)
   * - typ_1p20V_25C
     - ``cornerMOSlv.lib mos_tt``
     - 1.20
     - 25
   * - slow_1p08V_125C
     - ``cornerMOSlv.lib mos_ss``
     - 1.08
     - 125

The library is characterised and verified at these two corners only. No other supply voltage or temperature is claimed.

Each ngspice run uses one thread and its own folder under ``build/char/CELL/CORNER/``, with the kit's ``.spiceinit`` beside the deck. The runs are spread over a process pool with one worker a core. Every search is a bisection of 8 steps after both ends of its bracket have been tried; a bracket that passes or fails at both ends stops the characterisation. So does a run whose ngspice exits non-zero, reports an error or a failed measurement, or leaves a result unprinted, and the message names the cell, the corner and the run folder. Nothing in the runs is random. The decks set ``chgtol=1e-18``, because the dynamic nodes hold a few femtofarads, and ``reltol=1e-4``.

Input edges are straight ramps whose 20 to 80 % time is the table's transition; two edges closer than a ramp add, so a short pulse stops short of the rail. Delays are taken at 50 % and transitions from 20 to 80 %, in ns and pF, as in the kit's Liberty.

What is measured
----------------

.. list-table::
   :header-rows: 1

   * - figure
     - method
   * - delay and transition tables
     - 5 input transitions (0.01 to 0.16 ns) by 5 loads; one run a transition, with one copy of the cell for each load, at a 10 ps largest step (the second-method test below holds the delay to a 0.1 ps run). In the flip-flops' tables Q and QN carry the same load at every point. Each output has an output stage of its own, so its delay and transition hold within 5 % or 2 ps whatever the other output carries between the smallest and the largest load of the table
   * - internal energy
     - supply charge of each copy over the event's window, less the charge of a baseline and, where an output rises, its load's C V\ :sup:`2`. In the flip-flops' tables the baseline is a copy that gets the same clock with D held at the level the edge captures, so that it ends in the same state with no output event; the ratioed stages of yadek_dffetspc_1 draw a static current that changes across the edge, and a static current taken from one side of the edge would be wrong on the other. For input pins and the dividers the baseline is the settled static current at the end of the window times the window's length. The energy is given on the output pin's group for the clocked or input event, and on an input pin for an event that moves no output
   * - pin capacitance
     - charge through a sense source over one rising and one falling edge, divided by VDD
   * - leakage
     - DC operating point in each input state; a flip-flop state that the operating point does not hold is taken from a transient that captures Q and rests for 2 ns with CK and D at the state's levels
   * - setup and hold of D
     - bisection on the data edge's time to CK, against a 10 % push-out of CK to Q from a run with D settled, with 50 ps edges on CK and D, at a 10 ps largest step. Liberty carries one value for each, which holds at 50 ps CK and data edges. Faster edges need a longer hold of D falling than Liberty gives
   * - minimum pulse width of CK
     - bisection on the width of the high and of the low phase, at 50 % and with 50 ps edges, in a 1 ns period whose other phase carries the change of D. The criterion is the push-out of the setups and holds: both captures (Q rising and Q falling) keep CK to Q within 10 % of the same edge at 50 % duty, and Q and QN are at their rails when CK next rises. Liberty carries the passing end plus 12 %, because ``signoff run`` judges a pulse whose edges take part of its width with a waveform of its own. Liberty carries one value for each phase, which holds at 50 ps edges
   * - maximum CK transition of the flip-flops
     - the slowest CK edge, up to 5 ns, at which the flip-flop still captures 0, 0, 1, 1 and 0 at a 50 ns period (20 MHz, the lowest working frequency that the specification allows), once with D changing in the middle of each CK low phase and once in the middle of each CK high phase, in both directions. Each run holds two copies, one with the tables' smallest load (1 fF) on Q and QN and one with their middle load (6 fF). Q and QN are sampled after every fall of CK, where a slow edge lets stage 2 precharge while stage 3 still evaluates, so a change of D during CK high can reach Q. Through each capture that keeps Q, from the start of its CK rise to the start of the next, Q and QN must stay on their own side of VDD/2: on a slow rise of yadek_dfftspc_1 stage 3's clocked nMOS conducts while stage 2's clocked pMOS still holds Y high, so the floating node Z discharges and both outputs pulse. The largest step is a fiftieth of the CK ramp; in a scratch run at a two-hundredth, not committed, the four maximum CK transitions came out the same
   * - maximum CK transition of the dividers
     - the slowest CK edge, up to 5 ns, at which both modes still follow the model through six edges from state 10, at a 50 ns period with 50 % duty, as in the flip-flops' search. Each run holds four copies: each mode with the tables' smallest load (1 fF) on Q and with their largest (24 fF). In every cycle, from the start of a CK rise to the start of the next, Q must cross VDD/2 exactly once where the model changes Q, in the model's direction and before CK starts to fall, and never where the model keeps Q. Q must also be within 10 % of the model's rail 0.3 ns after each fall of CK has ended and when CK next starts to rise. A slow rise lets a stage begin to evaluate while its input still moves, and a long CK high phase lets that stage discharge far enough for Q to fall back, or to move again at the fall of CK. The largest step is a fiftieth of the CK ramp and at least 50 ps. In scratch runs, not committed, at a two-hundredth of the ramp and at least 10 ps, and at the committed step with a copy for each of the five loads of the tables, every edge tried passed or failed as at the committed step with two loads, so the four figures came out the same

The divide-by-2/3 cells have no reset, so every run sets the stored state by ``.ic`` on the nets that hold it while CK is low (C1 = !Q1, C2 = !Q2 and Q in yadek_div23pt_1, Q1B, Z2 and Q in yadek_div23hd_1). The tables start in state 10, the one state in which the mode pin decides the next one, and take each entry as the slower of the two modes. In the tables CK stays high for 2 ns and low for 1 ns, so that every edge of Q has ended, within 10 % of its rail, before CK falls, and a table run in which one has not stops the characterisation.

The setup and hold of the mode pin (DC or MC) are found by bisection on the time of its change against the rising edge of CK, with Q required to follow the model within 10 % of a rail after every edge, and, wherever the model keeps Q, never to move by half its swing. A push-out criterion has nothing to measure here, because a late mode change gives a wrong or missing edge. Each run starts in the power-up state 00 that the start nets of ``signoff/yadek.toml`` give, and two lead-in edges take the cell to state 10. The lead-in edges and the judged edge come at a 4 ns period, so that the stacks' inner nodes leak through a 2 ns CK low phase, and two more edges follow at 2 ns; Q is judged over all five, with a 1 fF load, 50 ps edges on CK and the mode pin, and a 10 ps largest step. Liberty carries one value for each, which holds at 50 ps edges. Faster edges need a longer hold of DC and MC falling than Liberty gives. A violation shows as a runt pulse on Q, which a state set by ``.ic`` alone and a 6 fF load both hide: from such a start the DC hold of yadek_div23pt_1 rising came out at -10.2 ps at typ_1p20V_25C, where the cell fails at -4.9 ps after a clocked lead-in.

A setup is bisected from two starts and Liberty takes the later: with the mode pin at its old level through the lead-in (steady), and with the pin at its new level through the lead-in and at its old level only from the middle of the low phase before the judged edge (pulse). In the pulse start the first stage of DFF2 has had little time at the old level, and in yadek_div23hd_1 that made the setup of MC falling 5 ps longer at typ_1p20V_25C. In yadek_div23hd_1 every setup and hold also runs from DFF1's gated nodes (VV, N1 and X1) at 0 V by ``.ic``, as after a long divide-by-2, while the steady and pulse starts set VV to VDD; without either ``.ic`` the operating point with MC = 1 already drains VV to 0 V. Both ends of every bracket are tried first, and a bracket that holds no fail, or no pass, stops the characterisation (``tests/test_characterise.py`` holds such a bracket and checks the start, lead-in and load of each run).

Their leakage is taken from states that the clocked cell reaches. From the power-up state the clock runs at 2 ns with 50 ps edges in each mode and stops after 6, 7 or 8 rising edges in divide-by-3 and after 6 or 7 in divide-by-2, either high or after the next fall, and the supply current is averaged over the last nanosecond of a 25 ns rest. Stops that leave CK, the mode pin and Q at the same levels are averaged into one Liberty state. In divide-by-3 two states (00 and 10) leave Q low, and Liberty has no name for DFF1's state. Their Liberty has two ``ff`` groups: DFF1's ``next_state`` names the output pin (``"Q"``, and ``"Q | MC"`` in yadek_div23hd_1), because OpenSTA warns when a ``next_state`` names the variable of a later group, and DFF2's is ``"!IQ & (!IQ1 | DC)"`` (MC in yadek_div23hd_1).

The clock buffer's output transition into four flip-flop CK pins, at its slowest tabled input transition, must stay inside the flip-flop's maximum CK transition at each corner; ``python3 -m yadek.characterise`` checks it and fails otherwise.

Results
-------

From ``python3 -m yadek.characterise`` with 8 workers on the commit that judged the dividers' Q through every cycle in their transition search: 815 ngspice runs in 4.1 minutes of wall time (yadek_dfftspc_1 90 and yadek_dffetspc_1 92 at typ_1p20V_25C, and 91 and 76 at slow_1p08V_125C, yadek_buf_4 and yadek_inv_1 7 each, yadek_nand2_1 and yadek_nor2_1 12 each, yadek_tie_1 1, yadek_div23pt_1 77 and yadek_div23hd_1 117 at each corner), within the budget of 1,500 runs. The table below holds the first two cells and the dividers' maximum CK transitions; ``doc/cells.rst`` gives every cell. Delays are at the middle of the tables (0.04 ns input transition, 6 fF load for the flip-flop and 12 fF for the buffer).

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - yadek_dfftspc_1 CK to Q, rise / fall (ps)
     - 117.0 / 136.7
     - 180.2 / 212.9
   * - yadek_dfftspc_1 setup of D rising / falling (ps)
     - 55.5 / 71.9
     - 77.3 / 99.2
   * - yadek_dfftspc_1 hold of D rising / falling (ps)
     - 44.5 / -51.2
     - 63.7 / -70.3
   * - yadek_dfftspc_1 minimum CK pulse, high / low (ps), with the 12 % margin
     - 115.1 / 92.0
     - 163.6 / 120.7
   * - yadek_dfftspc_1 maximum CK transition (ns)
     - 2.20
     - 4.39
   * - yadek_dffetspc_1 minimum CK pulse, high / low (ps), with the 12 % margin
     - 111.4 / 90.5
     - 151.0 / 124.7
   * - yadek_dffetspc_1 maximum CK transition (ns)
     - 4.79
     - 5.0 (the slowest edge tried)
   * - yadek_div23pt_1 maximum CK transition (ns)
     - 1.78
     - 3.62
   * - yadek_div23hd_1 maximum CK transition (ns)
     - 1.81
     - 3.54
   * - yadek_dfftspc_1 capacitance of CK / D (fF)
     - 4.36 / 1.92
     - 4.18 / 1.85
   * - yadek_dfftspc_1 energy of a Q rise plus a Q fall (fJ)
     - 16.5
     - 13.3
   * - yadek_buf_4 A to X, rise / fall (ps)
     - 66.0 / 65.0
     - 96.5 / 93.7
   * - yadek_buf_4 capacitance of A (fF)
     - 5.35
     - 5.16
   * - yadek_buf_4 into four CK pins, slowest transition (ps)
     - 32.3
     - 45.3

The maximum CK transition of yadek_dfftspc_1 is set at both corners by Q of the 1 fF copy in the capture that keeps Q low, which rises to 0.47 VDD with a 2.2 ns edge at typ_1p20V_25C and to 0.49 VDD with a 4.39 ns edge at slow_1p08V_125C (scratch runs of the search's deck, not committed). That of yadek_dffetspc_1 is set at typ_1p20V_25C by a change of D while CK is high; at slow_1p08V_125C it still captures with a 5 ns CK edge, so there the figure is the slowest edge tried rather than a measured limit. Above each divider's figure, the next edge that its search tries fails because Q leaves the level of the last rise and comes back, at the fall of CK or, in yadek_div23hd_1, late in CK high. The failing copies are divide-by-3 at both loads for yadek_div23pt_1 at typ_1p20V_25C (1.81 ns), both modes with 24 fF at slow_1p08V_125C (3.70 ns), every copy but divide-by-3 with 1 fF for yadek_div23hd_1 at typ_1p20V_25C (1.85 ns), and divide-by-2 with 24 fF at slow_1p08V_125C (3.62 ns). These were read from the waveforms of that characterisation's own search runs. The leakage of yadek_dfftspc_1 depends on what its dynamic nodes hold. Four states of each corner come from the transient, and one of them (CK high, D low, Q high) reads -153 pW at typ_1p20V_25C and -445 pW at slow_1p08V_125C, because a node left above VDD by the fall of D is still discharging into the supply during the measurement.

Static current of the ratioed cells
-----------------------------------

The E-TSPC stages are ratioed, so yadek_dffetspc_1 and yadek_div23pt_1 draw a static current wherever a ratioed stage fights. The Liberty leakage states of the characterisation on the commit that took the dividers' leakage from clocked runs give, in uA:

.. list-table::
   :header-rows: 1

   * - cell and state, with the clock stopped
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - yadek_dffetspc_1, CK low, D high (stage 1 fights)
     - 63.3
     - 35.1
   * - yadek_dffetspc_1, CK high, Q low (stage 3 fights)
     - 109.6 to 111.4
     - 58.4 to 59.3
   * - yadek_dffetspc_1, CK low, D low, or CK high, Q high
     - 0.0 to 1.8
     - 0.0 to 0.6
   * - yadek_div23pt_1, CK low, Q high (stage 1 of DFF2 fights)
     - 63.3
     - 35.1
   * - yadek_div23pt_1, CK high, in states 01 and 10 (one stage 3 fights)
     - 109.4 to 109.6
     - 58.4 to 58.5
   * - yadek_div23pt_1, CK high, DC low, Q low (the mean of states 00 and 10)
     - 162.3
     - 86.7
   * - yadek_div23pt_1, CK low, Q low
     - 0.002
     - 0.003

In divide-by-3, state 00 with CK high draws twice the current of state 10 (216 against 108 uA at typ_1p20V_25C, in a scratch run of the clocked cell 25 ns after the stop, not committed), because both stage 3s fight. Liberty cannot name DFF1's state, so it carries the mean of the two.

The energy of a Q rise plus a Q fall of yadek_dffetspc_1 at the middle of its tables is 9.8 fJ at typ_1p20V_25C and 8.2 fJ at slow_1p08V_125C, against a baseline copy that ends in the same state. ``signoff run`` measures the same sum again in its arcs check, from the supply charge over a window that begins some 60 to 90 ps before the clock edge, less the static current at the end of the window over the whole window. For this cell that subtraction takes the current of the state after the edge over the part of the window before it, where another state's current flows. In the ``make all`` run above the check gave 8.21 fJ against the table's 9.20 fJ at typ_1p20V_25C, 10 ps and 1 fF, and 0.57 fJ against 7.88 fJ at slow_1p08V_125C, and passed both. ``tests/simulation/test_second_method.py`` compares the table at slow_1p08V_125C, 10 ps and 24 fF with a deck of PULSE sources that has baseline copies of its own.

Stage 3 of a ratioed flip-flop holds its nMOS on CK at the narrowest width that the generator's contact column allows (0.30 um), which sets the 110 uA. While the clock runs, each state lasts half a period, so this current is part of the energy an input cycle that ``doc/cells.rst`` gives.

Checks of the characteriser
---------------------------

``tests/test_characterise.py`` holds the characteriser's own tests: the bisection with its edge just inside each end of the bracket and with a bracket that never passes or never fails, the choice of the slowest of several delays in both orders, garbled and empty ngspice output, a deck that never sets ngspice's thread count still running on one thread, the divide-by-2 judgement on made-up waveforms, the buffer-into-flip-flop check just past its limit, the maximum CK transition with D failing in either phase first and each edge tried run once, its judgement of a capture that keeps Q with each output of either copy just past VDD/2, the extremes of one output unequal in both orders, a sample just off its rail after the fall and a missing measure, the pulse widths at 10 % push-out and just past it, with either capture the later one, an unsettled capture and a missing waveform, the dividers' judgement of Q through every cycle on made-up waveforms (a Q that follows the model, one that counts the other ratio, one that falls back in CK high and rises again at the fall, a pulse just short of and just past VDD/2 where the model keeps Q, edges just before and just after the start of the fall, a sample just off its rail, the wrong level at the start, and a waveform short of the run or of unequal length), their search run failing wherever any one of its four copies fails, the dividers' table runs with an edge that ends after CK falls, and their leakage stops averaged in either order and refused off the model. ``tests/simulation/``, which ``make test`` runs after the build, compares figures with second simulations:

* the flip-flop's CK to Q rise and fall at the middle of the typical table, against a deck driven by PULSE sources and measured by ``.measure`` at a 0.1 ps step (within 3 %; the two edges differ by 20 %, so a swapped edge shows);
* the buffer's input capacitance, against the small-signal capacitance at 1 MHz averaged over 25 DC levels of A (within 15 %);
* the toggle limit of the specification bench at typ_1p20V_25C, found at a 5 ps largest step, against runs at a 0.25 ps step 5 % below it (the flip-flop divides) and 5 % above it (it does not);
* the E-TSPC flip-flop's energy of a Q rise plus a Q fall at 10 ps and 24 fF at slow_1p08V_125C, against a deck of PULSE sources with its own event and baseline copies at a 0.5 ps step (within 2 fJ or 10 %; the two events have opposite signs, so a swapped edge or a lost baseline shows). On the cells before QN had its own stage it gave -11.09 fJ against the table's -11.09 fJ; the table now gives 7.62 fJ there, and the test passes;
* the header divider's charge through the header (in divide-by-3) and through the clamp (while it drains the virtual supply after MC rises), measured by the benches' 0 V sources inside the cell, against a run in which the header and the clamp draw from supplies of their own (within 2 %).
* the flip-flops' CK limits (``test_clock_limits.py``): at the Liberty's maximum CK transition, a 50 ns period and D changing a quarter period after each rising edge, Q keeps the captured level through 11 cycles; at the same transition with D changing in the middle of CK low and 1 fF on Q and QN, each capture that keeps Q leaves both outputs on their own side of VDD/2 from the start of its CK rise to the start of the next; at the Liberty's minimum high and low pulse in a 1 ns period, every capture keeps CK to Q within 10 % of the same edge at 50 % duty and reaches its rail before the next edge, at both corners;
* each flip-flop output against the other's load (``test_output_loads.py``): Q or QN at 6 fF and the other output at 1 and 24 fF, delay and transition within 5 % or 2 ps of the table at 40 ps, at both corners;
* the dividers' largest table entry at an 8 ns period, every leakage state against a second clocked run from the operating point (within a factor of 1.35 and of the same sign), and Q at the Liberty's maximum CK transition on both edges of a 50 ns PULSE clock, with 1 and 24 fF, in both modes, from the operating point: after three lead-in cycles every crossing of VDD/2 by Q in cycles 4 to 12 must be the model's, from a state that matches Q; in ``test_divider_conditions.py``, at both corners.

Specification benches
---------------------

``python3 -m yadek.benches`` runs the benches that ``signoff run`` calls for the specification rows, with the corner's header and the cell's netlist from ``signoff`` and the clock buffer's netlist from ``signoff extract``. The toggle searches take a 5 ps largest step, but for the run at the bracket's low end, which gives the delays of equation (1) and takes 2 ps. Against searches at 1 ps, every toggle limit came out the same but one, the divide-by-2 limit of yadek_div23pt_1 at typ_1p20V_25C, one bisection step (1.4 %) lower. The benches that sample levels or integrate charge (``switched``, ``clamp``, ``mode_change``, ``divider_energy`` and the header share) take 2 ps, and ``startup``, which counts cycles, 10 ps, at which all of its 64 counts equal those at 4 ps.

.. list-table::
   :header-rows: 1

   * - bench
     - set-up
     - prints
   * - ``toggle_tspc``
     - yadek_dfftspc_1 with QN on D, Q loaded by the CK pin of a second one, CK from an ideal 20 ps clock through two yadek_buf_4; a run passes when, after 16 cycles of settling, each of 16 clock periods holds exactly one output crossing and the output reaches both rails within 10 %
     - ``fmax_ghz`` (bisection of 8 steps on a logarithmic scale between 0.5 and 16 GHz, 5 ps largest step), ``eq1_ghz`` (1 / (2 max(tpLH, tpHL)) from the 0.5 GHz run), ``tplh_ps``, ``tphl_ps``
   * - ``lowfreq``
     - the same set-up at 20, 10, 5 and 2 MHz, 2 cycles of settling and 4 judged, 5 ns largest step, for both flip-flops and both dividers in both modes
     - ``fmin_mhz``, the lowest frequency of the list reached before the first failure (twice 20 MHz if 20 MHz fails), over every cell and mode
   * - ``toggle_div23pt``, ``toggle_div23hd``
     - the divider in each mode, Q loaded by the CK pin of a yadek_dfftspc_1, CK as above; a run passes when every output period after 12 of settling is exactly 2 or 3 input cycles over 18 judged ones. For yadek_div23hd_1 a copy of the extracted netlist with 0 V sources in series with the header and the clamp runs 40 cycles of divide-by-2 at 2 GHz
     - ``div2_ghz``, ``div3_ghz`` and their equation (1) figures; ``header_share_pct``, the charge through the header and the clamp over the last 32 cycles as a share of the cell's supply charge
   * - ``startup``
     - both dividers in both modes at 1 GHz, from 8 fixed random voltage states of every inner net (seed 20261220)
     - ``worst_cycles``, the input cycles until the output divides right
   * - ``clamp``
     - yadek_div23hd_1 in divide-by-2 at 2 GHz from the virtual supply at VDD, as just after divide-by-3
     - ``clamp_charge_fc``, the net charge through the clamp over 32 cycles after 8, and ``vv_end_v``, the virtual supply at the end
   * - ``mode_change``
     - 16 copies of yadek_div23hd_1 on one 1 GHz clock, each from DFF1's gated nodes and the virtual supply at 0 V; MC falls once in each copy, at one of 8 phases of the period after the first edge, in state 10 or 11
     - ``worst_phase_errors``, the copies whose Q leaves the model over the three edges after the fall (an edge whose Liberty setup and hold the fall lies between may take either level), and ``recovery_ps``, the longest time from the fall to the first edge of Q that the model gives
   * - ``divider_energy``
     - both dividers in both modes on one 2 GHz clock in one transient
     - the energy per input cycle of each (``pt_div2_fj`` and so on) and ``hd_to_pt_div2``

From the ``signoff run`` of ``make all`` on the commit that took the dividers' leakage from clocked runs:

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - row
   * - toggle limit of yadek_dfftspc_1 (GHz)
     - 6.46
     - 3.86
     - met (4.0 and 2.6); stretch met at typ_1p20V_25C (6.0), missed at slow_1p08V_125C (4.0)
   * - equation (1) (GHz)
     - 4.33
     - 2.66
     - printed
   * - lowest working frequency (MHz)
     - 2
     - 2
     - met (20); stretch met (5)

Equation (1) of the review paper (A Review on Various Techniques to Design 2/3 Prescaler, section II.B) uses the CK to Q delays of the 0.5 GHz run, 89.8 ps rising and 115.5 ps falling at typ_1p20V_25C; the toggle limit lies 49 % above the equation's figure at typ_1p20V_25C and 45 % above it at slow_1p08V_125C. The toggle loop closes through QI and QN, which drive only the D pin, while the equation reads Q's delay into the CK pin of a second flip-flop.
