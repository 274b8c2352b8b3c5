Cells
=====

This datasheet is written by ``python3 -m yadek.datasheet`` (``make datasheet``) from the characterisation (``build/char/results.json``), the specification benches of the last ``signoff run`` and the kit's Liberty; it is regenerated rather than edited. Delays are at 50 % for a 40 ps input transition and a 6 fF load, interpolated in the Liberty tables. Areas are inside the cell boundary, as the kit's Liberty gives them.

yadek_dfftspc_1
---------------

TSPC rising-edge D flip-flop, 16.93 um2.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - Q
     - output
     - Q = D at the last rising edge of CK
   * - QN
     - output
     - !Q
   * - CK
     - input
     - clock
   * - D
     - input
     - data

.. list-table::
   :header-rows: 1

   * - corner
     - CK to Q rise (ps)
     - fall (ps)
     - toggle limit (GHz)
     - equation (1) (GHz)
     - energy per input cycle at 0.5 GHz (fJ)
   * - typ_1p20V_25C
     - 117.0
     - 136.7
     - 6.46
     - 4.33
     - 18.0
   * - slow_1p08V_125C
     - 180.2
     - 212.9
     - 3.86
     - 2.66
     - 14.5

yadek_dffetspc_1
----------------

E-TSPC rising-edge D flip-flop, 16.93 um2.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - Q
     - output
     - Q = D at the last rising edge of CK
   * - QN
     - output
     - !Q
   * - CK
     - input
     - clock
   * - D
     - input
     - data

.. list-table::
   :header-rows: 1

   * - corner
     - CK to Q rise (ps)
     - fall (ps)
     - toggle limit (GHz)
     - equation (1) (GHz)
     - energy per input cycle at 0.5 GHz (fJ)
   * - typ_1p20V_25C
     - 101.1
     - 217.1
     - 7.70
     - 3.02
     - 114.9
   * - slow_1p08V_125C
     - 155.8
     - 321.0
     - 4.67
     - 1.96
     - 59.2

yadek_div23pt_1
---------------

E-TSPC divide-by-2/3 with a pMOS switch on DC, 25.40 um2.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - Q
     - output
     - divided clock
   * - CK
     - input
     - clock
   * - DC
     - input
     - 1 divides by 2, 0 by 3

.. list-table::
   :header-rows: 1

   * - corner
     - CK to Q rise (ps)
     - fall (ps)
     - limit by 2 / by 3 (GHz)
     - equation (1) by 2 / by 3 (GHz)
     - energy per input cycle at 0.5 GHz, by 2 / by 3 (fJ)
   * - typ_1p20V_25C
     - 111.2
     - 260.2
     - 6.29 / 6.82
     - 2.37 / 2.33
     - 179.6 / 207.2
   * - slow_1p08V_125C
     - 172.6
     - 366.3
     - 3.86 / 4.19
     - 1.63 / 1.61
     - 90.5 / 102.7

yadek_div23hd_1
---------------

TSPC divide-by-2/3 with a header on MC that stops DFF1 in divide-by-2, 31.05 um2.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - Q
     - output
     - divided clock
   * - CK
     - input
     - clock
   * - MC
     - input
     - 1 divides by 2, 0 by 3

.. list-table::
   :header-rows: 1

   * - corner
     - CK to Q rise (ps)
     - fall (ps)
     - limit by 2 / by 3 (GHz)
     - equation (1) by 2 / by 3 (GHz)
     - energy per input cycle at 0.5 GHz, by 2 / by 3 (fJ)
   * - typ_1p20V_25C
     - 148.3
     - 142.6
     - 6.29 / 5.13
     - 4.03 / 4.06
     - 14.5 / 18.9
   * - slow_1p08V_125C
     - 230.8
     - 221.7
     - 3.81 / 3.11
     - 2.50 / 2.51
     - 11.6 / 15.2

yadek_buf_4
-----------

clock buffer, 11.29 um2.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - X
     - output
     - X = A
   * - A
     - input
     - 

.. list-table::
   :header-rows: 1

   * - corner
     - A to X rise (ps)
     - fall (ps)
   * - typ_1p20V_25C
     - 60.3
     - 59.8
   * - slow_1p08V_125C
     - 87.7
     - 85.4

yadek_inv_1
-----------

inverter, 4.23 um2.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - Y
     - output
     - Y = !A
   * - A
     - input
     - 

.. list-table::
   :header-rows: 1

   * - corner
     - A to Y rise (ps)
     - fall (ps)
   * - typ_1p20V_25C
     - 45.5
     - 41.8
   * - slow_1p08V_125C
     - 62.7
     - 58.5

yadek_nand2_1
-------------

two-input NAND, 5.64 um2.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - Y
     - output
     - Y = !(A & B)
   * - A
     - input
     - 
   * - B
     - input
     - 

.. list-table::
   :header-rows: 1

   * - corner
     - A to Y rise (ps)
     - fall (ps)
   * - typ_1p20V_25C
     - 48.2
     - 63.3
   * - slow_1p08V_125C
     - 66.9
     - 96.0

yadek_nor2_1
------------

two-input NOR, 5.64 um2.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - Y
     - output
     - Y = !(A | B)
   * - A
     - input
     - 
   * - B
     - input
     - 

.. list-table::
   :header-rows: 1

   * - corner
     - A to Y rise (ps)
     - fall (ps)
   * - typ_1p20V_25C
     - 81.6
     - 46.2
   * - slow_1p08V_125C
     - 122.3
     - 65.7

yadek_tie_1
-----------

tie cell, each output driven through a device whose gate the other holds, 4.23 um2.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - HI
     - output
     - 1
   * - LO
     - output
     - 0

The switched node of yadek_div23pt_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pMOS switch on DC feeds node m2, which the clocked pMOS passes to A2, the first-stage output of DFF2 and the gate of the nMOS that evaluates its second stage. The ``switched`` bench samples both 20 ps before every clock edge at 1 GHz, and the project's own rows in ``signoff/yadek.toml`` hold A2's highest low at 10 % of VDD or below and its lowest high at 60 % of VDD or above, in both modes at both corners. m2 is driven only upwards, so its low is left floating and is not judged.

.. list-table::
   :header-rows: 1

   * - corner
     - mode
     - A2 highest low (V)
     - A2 lowest high (V)
     - m2 lowest high (V)
   * - typ_1p20V_25C
     - by 2
     - 0.002
     - 1.195
     - 1.131
   * - typ_1p20V_25C
     - by 3
     - 0.003
     - 0.814
     - 1.156
   * - slow_1p08V_125C
     - by 2
     - 0.025
     - 1.106
     - 0.997
   * - slow_1p08V_125C
     - by 3
     - 0.025
     - 0.728
     - 1.026

Mode timing of yadek_div23hd_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each setup and hold of MC is bisected from steady running with the virtual supply at VDD, and again from DFF1's gated nodes and the virtual supply at 0 V, as after a long divide-by-2. Each setup also runs with MC at its old level only from the middle of the CK low phase before the edge. Liberty takes the latest. Figures in ps, from the characterisation.

.. list-table::
   :header-rows: 1

   * - corner
     - constraint
     - steady
     - gated nodes at 0 V
     - old level briefly
     - Liberty
   * - typ_1p20V_25C
     - setup of MC rising
     - 11.7
     - 11.7
     - 11.7
     - 11.7
   * - typ_1p20V_25C
     - setup of MC falling
     - 118.4
     - 118.4
     - 123.8
     - 123.8
   * - typ_1p20V_25C
     - hold of MC rising
     - -10.2
     - -10.2
     - not run
     - -10.2
   * - typ_1p20V_25C
     - hold of MC falling
     - -111.3
     - -111.3
     - not run
     - -111.3
   * - slow_1p08V_125C
     - setup of MC rising
     - 14.5
     - 14.5
     - 14.5
     - 14.5
   * - slow_1p08V_125C
     - setup of MC falling
     - 173.0
     - 173.0
     - 178.5
     - 178.5
   * - slow_1p08V_125C
     - hold of MC rising
     - -12.9
     - -12.9
     - not run
     - -12.9
   * - slow_1p08V_125C
     - hold of MC falling
     - -163.3
     - -163.3
     - not run
     - -163.3

The ``mode_change`` bench drops MC at 8 phases of one CK period at 1 GHz, in states 10 and 11, from DFF1's gated nodes and the virtual supply at 0 V, and counts the runs in which Q leaves the model over the next three edges (where MC falls between the setup and hold of an edge, either level is taken as the model's). The recovery time runs from the fall of MC to the first edge of Q that the model gives after it. The header share is the charge through the header and the clamp over 32 input cycles at 2 GHz in divide-by-2, as a share of the cell's supply charge (``toggle_div23hd``). The ``clamp`` bench starts divide-by-2 with the virtual supply at VDD and gives the charge through the clamp over the 32 cycles after 8 of settling, and the virtual supply's voltage at the end.

.. list-table::
   :header-rows: 1

   * - corner
     - mode-change runs off the model (of 16)
     - longest recovery (ps)
     - header share (%)
     - clamp charge over 32 cycles (fC)
     - virtual supply at the end (V)
   * - typ_1p20V_25C
     - 0
     - 2188
     - 0.08
     - -0.2628
     - 0.363
   * - slow_1p08V_125C
     - 0
     - 2281
     - 0.25
     - -0.7705
     - 0.333

Energy of the two dividers
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``divider_energy`` bench runs both dividers in both modes in one transient at 2 GHz, each cell clocked through two yadek_buf_4 of its own from one ideal clock and its Q loaded by the CK pin of a yadek_dfftspc_1, and gives the supply energy of each cell per input cycle over 32 cycles after 8 of settling. No specification row reads it, so ``signoff run`` does not run it; the figures below come from ``signoff sim signoff/yadek.toml divider_energy``. For context only, the review paper (A Review on Various Techniques to Design 2/3 Prescaler, section II.D) gives its header design a 67 % saving in divide-by-2 over the TSPC design without the header (section II.C), at 0.18 um. The ratio below compares the header cell with the pass-transistor cell instead.

.. list-table::
   :header-rows: 1

   * - corner
     - yadek_div23pt_1 by 2 / by 3 (fJ)
     - yadek_div23hd_1 by 2 / by 3 (fJ)
     - header cell over pass-transistor cell, by 2
   * - typ_1p20V_25C
     - 52.4 / 58.2
     - 14.3 / 18.8
     - 0.274
   * - slow_1p08V_125C
     - 28.6 / 30.8
     - 11.3 / 15.1
     - 0.395

Against the kit's cells
-----------------------

Each cell beside the kit's cell of the same function, from the kit's Liberty at the same point. The flip-flops stand beside sg13g2_dfrbp_1, a static flip-flop with reset. Delays and energies are of the arc from the first input (CK, A) to the first output. The energy is the internal energy of an output rise and an output fall together, without the load's own charge; the two libraries divide it between the edges differently, because the project's tables put the charge of the output's own capacitance on the rising edge. The leakage is the mean of the Liberty states, and for the E-TSPC cells it is the static current of their ratioed stages. The kit needs two cells, sg13g2_tiehi and sg13g2_tielo, for what yadek_tie_1 gives.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - area (um2)
     - rise (ps)
     - fall (ps)
     - energy of a rise and a fall (fJ)
     - leakage (nW)
   * - typ_1p20V_25C
     - yadek_dfftspc_1
     - 16.93
     - 117.0
     - 136.7
     - 16.5
     - 7.07
   * - typ_1p20V_25C
     - sg13g2_dfrbp_1
     - 52.62
     - 213.4
     - 194.2
     - 68.2
     - 0.567
   * - typ_1p20V_25C
     - yadek_dffetspc_1
     - 16.93
     - 101.1
     - 217.1
     - 9.8
     - 52412
   * - typ_1p20V_25C
     - sg13g2_dfrbp_1
     - 52.62
     - 213.4
     - 194.2
     - 68.2
     - 0.567
   * - typ_1p20V_25C
     - yadek_buf_4
     - 11.29
     - 60.3
     - 59.8
     - 28.9
     - 0.287
   * - typ_1p20V_25C
     - sg13g2_buf_4
     - 14.52
     - 86.4
     - 76.2
     - 35.9
     - 0.337
   * - typ_1p20V_25C
     - yadek_inv_1
     - 4.23
     - 45.5
     - 41.8
     - 3.0
     - 0.0397
   * - typ_1p20V_25C
     - sg13g2_inv_1
     - 5.44
     - 41.6
     - 38.6
     - 3.2
     - 0.063
   * - typ_1p20V_25C
     - yadek_nand2_1
     - 5.64
     - 48.2
     - 63.3
     - 4.1
     - 0.048
   * - typ_1p20V_25C
     - sg13g2_nand2_1
     - 7.26
     - 44.1
     - 58.5
     - 4.1
     - 0.0812
   * - typ_1p20V_25C
     - yadek_nor2_1
     - 5.64
     - 81.6
     - 46.2
     - 5.3
     - 0.0448
   * - typ_1p20V_25C
     - sg13g2_nor2_1
     - 7.26
     - 78.1
     - 45.1
     - 6.3
     - 0.0829
   * - typ_1p20V_25C
     - yadek_tie_1
     - 4.23
     - not given
     - not given
     - not given
     - 0.0348
   * - typ_1p20V_25C
     - sg13g2_tiehi
     - 7.26
     - not given
     - not given
     - not given
     - 0.0581
   * - typ_1p20V_25C
     - sg13g2_tielo
     - 7.26
     - not given
     - not given
     - not given
     - 0.0578
   * - slow_1p08V_125C
     - yadek_dfftspc_1
     - 16.93
     - 180.2
     - 212.9
     - 13.3
     - 2.72
   * - slow_1p08V_125C
     - sg13g2_dfrbp_1
     - 52.62
     - 326.0
     - 300.8
     - 54.3
     - 2.63
   * - slow_1p08V_125C
     - yadek_dffetspc_1
     - 16.93
     - 155.8
     - 321.0
     - 8.2
     - 25444
   * - slow_1p08V_125C
     - sg13g2_dfrbp_1
     - 52.62
     - 326.0
     - 300.8
     - 54.3
     - 2.63
   * - slow_1p08V_125C
     - yadek_buf_4
     - 11.29
     - 87.7
     - 85.4
     - 23.4
     - 1.59
   * - slow_1p08V_125C
     - sg13g2_buf_4
     - 14.52
     - 127.4
     - 108.9
     - 28.3
     - 1.65
   * - slow_1p08V_125C
     - yadek_inv_1
     - 4.23
     - 62.7
     - 58.5
     - 2.6
     - 0.257
   * - slow_1p08V_125C
     - sg13g2_inv_1
     - 5.44
     - 59.0
     - 55.4
     - 2.7
     - 0.307
   * - slow_1p08V_125C
     - yadek_nand2_1
     - 5.64
     - 66.9
     - 96.0
     - 3.5
     - 0.263
   * - slow_1p08V_125C
     - sg13g2_nand2_1
     - 7.26
     - 62.6
     - 87.8
     - 3.5
     - 0.316
   * - slow_1p08V_125C
     - yadek_nor2_1
     - 5.64
     - 122.3
     - 65.7
     - 4.4
     - 0.343
   * - slow_1p08V_125C
     - sg13g2_nor2_1
     - 7.26
     - 115.9
     - 64.4
     - 5.1
     - 0.409
   * - slow_1p08V_125C
     - yadek_tie_1
     - 4.23
     - not given
     - not given
     - not given
     - 0.00774
   * - slow_1p08V_125C
     - sg13g2_tiehi
     - 7.26
     - not given
     - not given
     - not given
     - 0.0143
   * - slow_1p08V_125C
     - sg13g2_tielo
     - 7.26
     - not given
     - not given
     - not given
     - 0.0126
