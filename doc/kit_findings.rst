Findings of the QA decks on sg13g2_stdcell
==========================================

This page is written by ``make kit-findings``, which runs the library's three decks (``doc/decks.rst``) on the GDS and LEF of the kit's sg13g2_stdcell library under ``$PDK_ROOT``. Findings in the kit are accepted; the command fails only when a deck cannot run. The page is regenerated rather than edited: run the command again.

Pin access
----------

The pin-access deck runs on three grids. Two take the Metal1 and Metal2 pitches of the kit's technology LEF (0.42 and 0.48 um), with the tracks at offset 0 and at half a pitch. The third takes the tracks that the OpenROAD-flow-scripts platform for the kit makes (``platforms/ihp-sg13g2/make_tracks.tcl``), Metal1 at a pitch of 0.48 and Metal2 at 0.42 um, both from offset 0, for a cell placed at the origin of the tracks. Every Metal1 track inside a cell is a pin track.

.. list-table::
   :header-rows: 1

   * - grid
     - cells
     - signal pins
     - pins with no point
     - OFF_TRACK
     - BLOCKED
     - FEW
     - CONFLICT
   * - technology LEF, offset 0
     - 84
     - 283
     - 38
     - 38
     - 0
     - 207
     - 0
   * - technology LEF, half a pitch
     - 84
     - 283
     - 262
     - 262
     - 0
     - 270
     - 0
   * - OpenROAD-flow-scripts
     - 84
     - 283
     - 222
     - 222
     - 0
     - 249
     - 0

The platform swaps the technology LEF's pitches: its Metal1 tracks run 0.48 apart and its Metal2 tracks 0.42, where the technology LEF gives Metal1 0.42 and Metal2 0.48, the kit's site width. Because 0.48 is not a multiple of 0.42, the Metal2 tracks fall 0.06 um further into a cell for every site that the cell is placed from the origin, and the Metal1 tracks shift by 0.06 um for every 3.78 um row. The points below therefore hold for a cell at the origin (or a whole number of 3.36 um steps from it), and a cell placed elsewhere meets other points. Of the 283 signal pins, 191 that have a point on the technology LEF's grid at offset 0 have none on the platform's tracks, and 7 gain one.

Points are the on-grid access points of each signal pin, as the deck defines them; a pin with none on any grid has no Via1 on a track crossing that its own Metal1 encloses.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - points at 0
     - flags at 0
     - points at half
     - flags at half
     - points, OpenROAD
     - flags, OpenROAD
   * - sg13g2_a21o_1
     - A1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21o_1
     - A2
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21o_1
     - B1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21o_1
     - X
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 2
     - none
   * - sg13g2_a21o_2
     - A1
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21o_2
     - A2
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21o_2
     - B1
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21o_2
     - X
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21oi_1
     - A1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21oi_1
     - A2
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21oi_1
     - B1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21oi_1
     - Y
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21oi_2
     - A1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a21oi_2
     - A2
     - 1
     - FEW
     - 1
     - FEW
     - 1
     - FEW
   * - sg13g2_a21oi_2
     - B1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_a21oi_2
     - Y
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 4
     - none
   * - sg13g2_a221oi_1
     - A1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a221oi_1
     - A2
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a221oi_1
     - B1
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a221oi_1
     - B2
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a221oi_1
     - C1
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a221oi_1
     - Y
     - 4
     - none
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_a22oi_1
     - A1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_a22oi_1
     - A2
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 2
     - none
   * - sg13g2_a22oi_1
     - B1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a22oi_1
     - B2
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_a22oi_1
     - Y
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and2_1
     - A
     - 1
     - FEW
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and2_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and2_1
     - X
     - 3
     - none
     - 5
     - none
     - 3
     - none
   * - sg13g2_and2_2
     - A
     - 1
     - FEW
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and2_2
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and2_2
     - X
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and3_1
     - A
     - 1
     - FEW
     - 2
     - none
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and3_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and3_1
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and3_1
     - X
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 2
     - none
   * - sg13g2_and3_2
     - A
     - 1
     - FEW
     - 2
     - none
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and3_2
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and3_2
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and3_2
     - X
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and4_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and4_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and4_1
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and4_1
     - D
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and4_1
     - X
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_and4_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and4_2
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and4_2
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and4_2
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_and4_2
     - X
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_antennanp
     - A
     - 0
     - OFF_TRACK FEW
     - 2
     - none
     - 2
     - none
   * - sg13g2_buf_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_buf_1
     - X
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_buf_16
     - A
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_buf_16
     - X
     - 8
     - none
     - 5
     - none
     - 5
     - none
   * - sg13g2_buf_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_buf_2
     - X
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_buf_4
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_buf_4
     - X
     - 4
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_buf_8
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_buf_8
     - X
     - 4
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_dfrbp_1
     - CLK
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dfrbp_1
     - D
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_dfrbp_1
     - Q
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_dfrbp_1
     - Q_N
     - 6
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dfrbp_1
     - RESET_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dfrbp_2
     - CLK
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_dfrbp_2
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dfrbp_2
     - Q
     - 1
     - FEW
     - 2
     - none
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dfrbp_2
     - Q_N
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dfrbp_2
     - RESET_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dfrbpq_1
     - CLK
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dfrbpq_1
     - D
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_dfrbpq_1
     - Q
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_dfrbpq_1
     - RESET_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dfrbpq_2
     - CLK
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_dfrbpq_2
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dfrbpq_2
     - Q
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dfrbpq_2
     - RESET_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dlhq_1
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_dlhq_1
     - GATE
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dlhq_1
     - Q
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_dlhr_1
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dlhr_1
     - GATE
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dlhr_1
     - Q
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_dlhr_1
     - Q_N
     - 4
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dlhr_1
     - RESET_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_dlhrq_1
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dlhrq_1
     - GATE
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dlhrq_1
     - Q
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 2
     - none
   * - sg13g2_dlhrq_1
     - RESET_B
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dllr_1
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_dllr_1
     - GATE_N
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dllr_1
     - Q
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_dllr_1
     - Q_N
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 5
     - none
   * - sg13g2_dllr_1
     - RESET_B
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dllrq_1
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dllrq_1
     - GATE_N
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dllrq_1
     - Q
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dllrq_1
     - RESET_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_dlygate4sd1_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dlygate4sd1_1
     - X
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dlygate4sd2_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dlygate4sd2_1
     - X
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_dlygate4sd3_1
     - A
     - 1
     - FEW
     - 1
     - FEW
     - 1
     - FEW
   * - sg13g2_dlygate4sd3_1
     - X
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_ebufn_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_ebufn_2
     - TE_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_ebufn_2
     - Z
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_ebufn_4
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_ebufn_4
     - TE_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_ebufn_4
     - Z
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_ebufn_8
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_ebufn_8
     - TE_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_ebufn_8
     - Z
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_einvn_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_einvn_2
     - TE_B
     - 2
     - none
     - 2
     - none
     - 3
     - none
   * - sg13g2_einvn_2
     - Z
     - 4
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_einvn_4
     - A
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_einvn_4
     - TE_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_einvn_4
     - Z
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_einvn_8
     - A
     - 5
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_einvn_8
     - TE_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_einvn_8
     - Z
     - 3
     - none
     - 3
     - none
     - 2
     - none
   * - sg13g2_inv_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_inv_1
     - Y
     - 6
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_inv_16
     - A
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_inv_16
     - Y
     - 18
     - none
     - 5
     - none
     - 5
     - none
   * - sg13g2_inv_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_inv_2
     - Y
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_inv_4
     - A
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_inv_4
     - Y
     - 6
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_inv_8
     - A
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_inv_8
     - Y
     - 8
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_lgcp_1
     - CLK
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_lgcp_1
     - GATE
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_lgcp_1
     - GCLK
     - 6
     - none
     - 0
     - OFF_TRACK FEW
     - 5
     - none
   * - sg13g2_mux2_1
     - A0
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux2_1
     - A1
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux2_1
     - S
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux2_1
     - X
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux2_2
     - A0
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux2_2
     - A1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux2_2
     - S
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux2_2
     - X
     - 2
     - none
     - 3
     - none
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux4_1
     - A0
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux4_1
     - A1
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_mux4_1
     - A2
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux4_1
     - A3
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux4_1
     - S0
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux4_1
     - S1
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_mux4_1
     - X
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_nand2_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand2_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand2_1
     - Y
     - 5
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand2_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand2_2
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand2_2
     - Y
     - 4
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand2b_1
     - A_N
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand2b_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand2b_1
     - Y
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand2b_2
     - A_N
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand2b_2
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand2b_2
     - Y
     - 5
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand3_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand3_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand3_1
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand3_1
     - Y
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand3b_1
     - A_N
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand3b_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand3b_1
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand3b_1
     - Y
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_nand4_1
     - A
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand4_1
     - B
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand4_1
     - C
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand4_1
     - D
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nand4_1
     - Y
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2_1
     - Y
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2_2
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2_2
     - Y
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2b_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2b_1
     - B_N
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2b_1
     - Y
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2b_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2b_2
     - B_N
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor2b_2
     - Y
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor3_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor3_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor3_1
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor3_1
     - Y
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_nor3_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor3_2
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor3_2
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor3_2
     - Y
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor4_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor4_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor4_1
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor4_1
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor4_1
     - Y
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 2
     - none
   * - sg13g2_nor4_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor4_2
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor4_2
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor4_2
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_nor4_2
     - Y
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_o21ai_1
     - A1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_o21ai_1
     - A2
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_o21ai_1
     - B1
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_o21ai_1
     - Y
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or2_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or2_1
     - B
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or2_1
     - X
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or2_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or2_2
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or2_2
     - X
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or3_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or3_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or3_1
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or3_1
     - X
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_or3_2
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or3_2
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or3_2
     - C
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or3_2
     - X
     - 4
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_or4_1
     - A
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or4_1
     - B
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or4_1
     - C
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or4_1
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or4_1
     - X
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_or4_2
     - A
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or4_2
     - B
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or4_2
     - C
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or4_2
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_or4_2
     - X
     - 3
     - none
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_sdfbbp_1
     - CLK
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
     - 1
     - FEW
   * - sg13g2_sdfbbp_1
     - D
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfbbp_1
     - Q
     - 6
     - none
     - 0
     - OFF_TRACK FEW
     - 5
     - none
   * - sg13g2_sdfbbp_1
     - Q_N
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 3
     - none
   * - sg13g2_sdfbbp_1
     - RESET_B
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfbbp_1
     - SCD
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfbbp_1
     - SCE
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
     - 1
     - FEW
   * - sg13g2_sdfbbp_1
     - SET_B
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbp_1
     - CLK
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_sdfrbp_1
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbp_1
     - Q
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbp_1
     - Q_N
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbp_1
     - RESET_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbp_1
     - SCD
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbp_1
     - SCE
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbp_2
     - CLK
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_sdfrbp_2
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbp_2
     - Q
     - 1
     - FEW
     - 2
     - none
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbp_2
     - Q_N
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_sdfrbp_2
     - RESET_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbp_2
     - SCD
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbp_2
     - SCE
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbpq_1
     - CLK
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_sdfrbpq_1
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbpq_1
     - Q
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbpq_1
     - RESET_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbpq_1
     - SCD
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbpq_1
     - SCE
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbpq_2
     - CLK
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_sdfrbpq_2
     - D
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbpq_2
     - Q
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 1
     - FEW
   * - sg13g2_sdfrbpq_2
     - RESET_B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbpq_2
     - SCD
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sdfrbpq_2
     - SCE
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_sighold
     - SH
     - 3
     - none
     - 2
     - none
     - 3
     - none
   * - sg13g2_slgcp_1
     - CLK
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_slgcp_1
     - GATE
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_slgcp_1
     - GCLK
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 2
     - none
   * - sg13g2_slgcp_1
     - SCE
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_tiehi
     - L_HI
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_tielo
     - L_LO
     - 1
     - FEW
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_xnor2_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_xnor2_1
     - B
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_xnor2_1
     - Y
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_xor2_1
     - A
     - 1
     - FEW
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_xor2_1
     - B
     - 2
     - none
     - 0
     - OFF_TRACK FEW
     - 0
     - OFF_TRACK FEW
   * - sg13g2_xor2_1
     - X
     - 0
     - OFF_TRACK FEW
     - 2
     - none
     - 1
     - FEW

Floating nodes
--------------

The floating-node deck checks 79 cells in 591 modes. The kit has no mode files, so every combination of a cell's inputs other than its clock is a mode, and the clock pins are those that the kit's Liberty (typ_1p20V_25C) marks as clocks. The fillers and the antenna cell, whose netlists hold no transistor, are left out. The deck flags 0 nodes and reports 12 three-state outputs, which it does not flag.

.. list-table::
   :header-rows: 1

   * - cell
     - mode
     - net
     - finding
   * - sg13g2_ebufn_2
     - A=0 TE_B=1
     - Z
     - THREE_STATE
   * - sg13g2_ebufn_2
     - A=1 TE_B=1
     - Z
     - THREE_STATE
   * - sg13g2_ebufn_4
     - A=0 TE_B=1
     - Z
     - THREE_STATE
   * - sg13g2_ebufn_4
     - A=1 TE_B=1
     - Z
     - THREE_STATE
   * - sg13g2_ebufn_8
     - A=0 TE_B=1
     - Z
     - THREE_STATE
   * - sg13g2_ebufn_8
     - A=1 TE_B=1
     - Z
     - THREE_STATE
   * - sg13g2_einvn_2
     - A=0 TE_B=1
     - Z
     - THREE_STATE
   * - sg13g2_einvn_2
     - A=1 TE_B=1
     - Z
     - THREE_STATE
   * - sg13g2_einvn_4
     - A=0 TE_B=1
     - Z
     - THREE_STATE
   * - sg13g2_einvn_4
     - A=1 TE_B=1
     - Z
     - THREE_STATE
   * - sg13g2_einvn_8
     - A=0 TE_B=1
     - Z
     - THREE_STATE
   * - sg13g2_einvn_8
     - A=1 TE_B=1
     - Z
     - THREE_STATE

Header taps
-----------

The header-tap deck finds 215 headers in the same cells, every series device from a supply that feeds another device included (215 tied in the cell), and flags 0 as UNTAPPED.
