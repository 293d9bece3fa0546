.. comparison.rst : written by char/compare.tcl

==================================
opshift_hd against sky130_fd_sc_hd
==================================

1 Basis
=======

Every plain cell of opshift_hd is compared with the sky130_fd_sc_hd cell of the same function and drive, and each polymorphic cell with the kit's nor2 of the same drive. Both cells of a pair are extracted by ``signoff extract signoff/opshift_hd.toml`` and measured by the decks of char/deck.tcl, with the same thresholds, side states and input ramp. Our figures are read from the Liberty files of ``make lib``. The kit cells are simulated by ``make compare`` at the comparison point of each corner and, at tt_025C_1v80 only, at the calibration points of section 6. They are never characterised over full tables.

The comparison point is an input slew of 50 ps and a load of 4 times the cell's own mean input capacitance at that corner. Our capacitance is taken from our Liberty, and the kit cell's is measured by the same decks in the same run as its other figures. Each kit arc is therefore run at two loads around 4 times the capacitance in the kit's Liberty, and its figures are interpolated linearly between them. Our figures are interpolated in our Liberty tables.

The figures are defined below. Each is given as ours, the kit's and the ratio of ours to the kit's, so a ratio above 1 means that our cell is larger, slower or draws more.

.. list-table::
   :header-rows: 1
   :widths: 20 8 60

   * - Figure
     - Unit
     - Definition
   * - Width
     - sites
     - cell width, ours from cells/sizes.tcl and the kit's from its LEF
   * - Input capacitance
     - fF
     - charge over swing, the mean of a rising and a falling input
   * - Delay
     - ps
     - 50% of the input to 50% of the output
   * - Output slew
     - ps
     - 20% to 80% of the output, in the side state of the delay
   * - Cycle energy
     - fJ
     - supply energy of one rising and one falling output into the load, with each state's static current times its time taken out
   * - Mean leakage
     - pW
     - supply power, the mean over every input state

Where a pin has several side states (B1 of a21oi and o21ai), its delay and slew are those of the slowest state, as in the datasheets, and its cycle energy that of the state that takes the most. A single transition's internal energy is not compared, because the kit's convention makes it negative for some falling outputs.

2 Summary
=========

The worst ratio of each figure over the 12 plain cells is listed below for each corner, with the cell and the pin or arc that give it. Width does not depend on the corner.

.. list-table::
   :header-rows: 1
   :widths: 16 20 10 26 20

   * - Corner
     - Figure
     - Worst ratio
     - Cell
     - Pin or arc
   * - all
     - Width
     - 1.250
     - opshift_hd__o21ai_1
     - --
   * - tt_025C_1v80
     - Input capacitance
     - 1.153
     - opshift_hd__o21ai_1
     - B1
   * - tt_025C_1v80
     - Delay
     - 1.081
     - opshift_hd__nor2_2
     - B to Y rise
   * - tt_025C_1v80
     - Output slew
     - 1.090
     - opshift_hd__nor2_1
     - B to Y fall
   * - tt_025C_1v80
     - Cycle energy
     - 1.084
     - opshift_hd__nor2_1
     - B
   * - tt_025C_1v80
     - Mean leakage
     - 1.023
     - opshift_hd__o21ai_1
     - --
   * - ss_100C_1v60
     - Input capacitance
     - 1.157
     - opshift_hd__o21ai_1
     - B1
   * - ss_100C_1v60
     - Delay
     - 1.084
     - opshift_hd__nor2_2
     - B to Y rise
   * - ss_100C_1v60
     - Output slew
     - 1.086
     - opshift_hd__nor2_1
     - B to Y fall
   * - ss_100C_1v60
     - Cycle energy
     - 1.082
     - opshift_hd__nor2_2
     - B
   * - ss_100C_1v60
     - Mean leakage
     - 1.277
     - opshift_hd__o21ai_1
     - --
   * - ff_n40C_1v95
     - Input capacitance
     - 1.149
     - opshift_hd__o21ai_1
     - B1
   * - ff_n40C_1v95
     - Delay
     - 1.080
     - opshift_hd__nor2_2
     - B to Y rise
   * - ff_n40C_1v95
     - Output slew
     - 1.084
     - opshift_hd__nor2_1
     - B to Y fall
   * - ff_n40C_1v95
     - Cycle energy
     - 1.083
     - opshift_hd__nor2_1
     - B
   * - ff_n40C_1v95
     - Mean leakage
     - 1.118
     - opshift_hd__o21ai_1
     - --

The figures in which our cell is worse than the kit's by more than 2% are listed below with their worst ratio over the corners and their cause. Each holds at every corner unless the corners are named. A setup or hold is given by the most that ours exceeds the kit's, since either may be negative.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Figures and worst ratios
     - Cause
   * - opshift_hd__nor2_1
     - A capacitance 1.036
     - A drives the pull-up whose drain is Y, where the kit's A drives the one at VPWR, so its gate couples to the full output swing. B's capacitance is below the kit's for the same reason.
   * - opshift_hd__nor2_1
     - B to Y rise delay 1.082, B to Y fall delay 1.078, B to Y fall slew 1.090, B cycle energy 1.084
     - B drives the pull-up at VPWR and A the one at Y, the reverse of the kit's order, so every edge on B also moves the node between the two pull-ups with Y. A is faster than the kit's A and takes less energy for the same reason.
   * - opshift_hd__nor2_2
     - B to Y rise delay 1.084, B to Y fall delay 1.071, B to Y fall slew 1.078, B cycle energy 1.082
     - B drives the pull-up at VPWR and A the one at Y, the reverse of the kit's order, so every edge on B also moves the node between the two pull-ups with Y. A is faster than the kit's A and takes less energy for the same reason.
   * - opshift_hd__nor2_4
     - B to Y rise delay 1.062, B to Y fall delay 1.056, B to Y fall slew 1.059, B cycle energy 1.060
     - B drives the pull-up at VPWR and A the one at Y, the reverse of the kit's order, so every edge on B also moves the node between the two pull-ups with Y. A is faster than the kit's A and takes less energy for the same reason.
   * - opshift_hd__a21oi_2
     - Width 1.143
     - The recipe gives B1 a diffusion run of its own beside the A inputs' run, so that every input takes its poly contact and a pin over two met1 tracks in the one row between the strips, clear of the drain wiring. The second run costs one site.
   * - opshift_hd__a21oi_2
     - Mean leakage 1.098 (ss_100C_1v60 only)
     - Attributed to the junction leakage of the larger drain and source areas of B1's own diffusion run, which shows at 100 C only. At tt and ff the ratio is within the 2% mark.
   * - opshift_hd__a21oi_4
     - Width 1.077
     - The recipe gives B1 a diffusion run of its own beside the A inputs' run, so that every input takes its poly contact and a pin over two met1 tracks in the one row between the strips, clear of the drain wiring. The second run costs one site.
   * - opshift_hd__a21oi_4
     - Mean leakage 1.042 (ss_100C_1v60 only)
     - Attributed to the junction leakage of the larger drain and source areas of B1's own diffusion run, which shows at 100 C only. At tt and ff the ratio is within the 2% mark.
   * - opshift_hd__o21ai_1
     - Width 1.250
     - The recipe gives B1 a diffusion run of its own beside the A inputs' run, so that every input takes its poly contact and a pin over two met1 tracks in the one row between the strips, clear of the drain wiring. The second run costs one site.
   * - opshift_hd__o21ai_1
     - B1 capacitance 1.157
     - B1's pull-up is 1.00 um wide, where the kit's is 0.70 um.
   * - opshift_hd__o21ai_1
     - A1 to Y rise delay 1.050, A1 to Y fall delay 1.046, A2 to Y rise delay 1.036, A2 to Y fall delay 1.035, B1 to Y fall delay 1.046, A1 to Y rise slew 1.049, A1 to Y fall slew 1.043, A2 to Y rise slew 1.049, A2 to Y fall slew 1.042, B1 to Y fall slew 1.043, A1 cycle energy 1.044, A2 cycle energy 1.038, B1 cycle energy 1.050
     - Y carries the drain of B1's 1.00 um pull-up, where the kit's is 0.70 um, and the full drain areas of B1's own diffusion run. The comparison load is also heavier, because B1's larger capacitance raises the cell's mean.
   * - opshift_hd__o21ai_1
     - Mean leakage 1.277
     - B1's pull-up is 1.00 um wide against the kit's 0.70 um and leaks while Y is low. At 100 C the larger drain and source areas of B1's own diffusion run are the likely further share.
   * - opshift_hd__o21ai_2
     - Width 1.143
     - The recipe gives B1 a diffusion run of its own beside the A inputs' run, so that every input takes its poly contact and a pin over two met1 tracks in the one row between the strips, clear of the drain wiring. The second run costs one site.
   * - opshift_hd__o21ai_2
     - Mean leakage 1.086 (ss_100C_1v60 only)
     - Attributed to the junction leakage of the larger drain and source areas of B1's own diffusion run, which shows at 100 C only. At tt and ff the ratio is within the 2% mark.
   * - opshift_hd__o21ai_4
     - Width 1.077
     - The recipe gives B1 a diffusion run of its own beside the A inputs' run, so that every input takes its poly contact and a pin over two met1 tracks in the one row between the strips, clear of the drain wiring. The second run costs one site.
   * - opshift_hd__o21ai_4
     - Mean leakage 1.041 (ss_100C_1v60 only)
     - Attributed to the junction leakage of the larger drain and source areas of B1's own diffusion run, which shows at 100 C only. At tt and ff the ratio is within the 2% mark.
   * - opshift_hd__nornand2_1
     - Width 14.333
     - The supply-sensing devices (NM2 in sixteen fingers, NM3, PM4 in four fingers over NM2, and the two-finger G capacitor CG) and the two-inverter buffer are added to a NOR2, and the lvt devices are kept apart from the hvt pull-ups.
   * - opshift_hd__nornand2_1
     - A to Y fall delay 3.620, B to Y fall delay 3.863
     - Y falls only after NM0 or NM1, in series with NM2, has pulled X down against the other input's conducting pull-up, and then through two inverters.
   * - opshift_hd__nornand2_1
     - A cycle energy 1.230, B cycle energy 1.321
     - Each cycle also swings X and XB inside the cell, and X falls in a fight with the other input's pull-up.
   * - opshift_hd__nornand2_2
     - Width 8.800
     - The supply-sensing devices (NM2 in sixteen fingers, NM3, PM4 in four fingers over NM2, and the two-finger G capacitor CG) and the two-inverter buffer are added to a NOR2, and the lvt devices are kept apart from the hvt pull-ups.
   * - opshift_hd__nornand2_2
     - A to Y fall delay 4.334, B to Y fall delay 4.696
     - Y falls only after NM0 or NM1, in series with NM2, has pulled X down against the other input's conducting pull-up, and then through two inverters.
   * - opshift_hd__sdlxtn_1
     - Width 12.333
     - The cell holds three polymorphic gates of 43 sites each (the always-off gate and the two gating gates) and four taps of its own, because no device of so wide a cell may lie more than 15 um from a tap.
   * - opshift_hd__sdlxtn_1
     - D to Q rise delay 1.131 (tt_025C_1v80 and ff_n40C_1v95 only), D to Q fall delay 3.175
     - D reaches the storage pair through the polymorphic gating gates, each of which restores its ratioed node X through a two-inverter buffer, and Q follows through the storage NOR gates and the output inverter. A falling Q waits for ID, then for the set gate's X to be pulled down against a conducting pull-up, and then for both storage gates in turn. The comparison load is also heavier, because D's capacitance raises the cell's mean.
   * - opshift_hd__sdlxtn_1
     - GATE_N to Q rise delay 1.171, GATE_N to Q fall delay 2.568
     - GATE_N passes two polymorphic gates in series, the always-off gate and then a gating gate, each with its ratioed node X and two-inverter buffer, with IG between them. A falling Q also waits for both storage gates in turn.
   * - opshift_hd__sdlxtn_1
     - D rise hold +492.2 ps, D fall hold +527.3 ps
     - GATE_N reaches the gating gates through the always-off gate and IG, later than D reaches them, so the latch shuts well after the GATE_N edge and D must be held past it. The same delay makes the setup negative.
   * - opshift_hd__sdlxtn_1
     - Mean leakage 2.12e7
     - The polymorphic gates hold the static fight current of a NOR pull-down against a conducting pull-up, one gating gate in every state and the always-off gate as well while GATE_N is high. Over the sign-off's binding points this is 84.3 uA to 176.7 uA at 1.80 V (signoff run signoff/sdlatch.toml on cd4d008). The kit's latch draws only leakage.

3 Plain cells
=============

Each plain cell is compared below with its kit counterpart at every corner.

3.1 opshift_hd__nand2_1
-----------------------

The cell is compared with sky130_fd_sc_hd__nand2_1 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 3
     - 3
     - 1.000
   * - tt_025C_1v80
     - A capacitance
     - fF
     - 2.53
     - 2.48
     - 1.018
   * - tt_025C_1v80
     - B capacitance
     - fF
     - 2.45
     - 2.41
     - 1.014
   * - tt_025C_1v80
     - A to Y rise delay
     - ps
     - 117.4
     - 116.7
     - 1.006
   * - tt_025C_1v80
     - A to Y fall delay
     - ps
     - 87.0
     - 86.5
     - 1.006
   * - tt_025C_1v80
     - B to Y rise delay
     - ps
     - 126.1
     - 125.3
     - 1.006
   * - tt_025C_1v80
     - B to Y fall delay
     - ps
     - 89.8
     - 89.2
     - 1.006
   * - tt_025C_1v80
     - A to Y rise slew
     - ps
     - 122.3
     - 121.4
     - 1.007
   * - tt_025C_1v80
     - A to Y fall slew
     - ps
     - 84.4
     - 83.8
     - 1.007
   * - tt_025C_1v80
     - B to Y rise slew
     - ps
     - 130.3
     - 129.4
     - 1.007
   * - tt_025C_1v80
     - B to Y fall slew
     - ps
     - 84.4
     - 83.8
     - 1.007
   * - tt_025C_1v80
     - A cycle energy
     - fJ
     - 39.97
     - 39.69
     - 1.007
   * - tt_025C_1v80
     - B cycle energy
     - fJ
     - 42.40
     - 42.10
     - 1.007
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 1.45
     - 1.45
     - 1.000
   * - ss_100C_1v60
     - A capacitance
     - fF
     - 2.48
     - 2.43
     - 1.019
   * - ss_100C_1v60
     - B capacitance
     - fF
     - 2.39
     - 2.36
     - 1.014
   * - ss_100C_1v60
     - A to Y rise delay
     - ps
     - 155.0
     - 154.0
     - 1.007
   * - ss_100C_1v60
     - A to Y fall delay
     - ps
     - 133.5
     - 132.6
     - 1.007
   * - ss_100C_1v60
     - B to Y rise delay
     - ps
     - 166.7
     - 165.6
     - 1.007
   * - ss_100C_1v60
     - B to Y fall delay
     - ps
     - 139.9
     - 139.0
     - 1.007
   * - ss_100C_1v60
     - A to Y rise slew
     - ps
     - 165.5
     - 164.4
     - 1.007
   * - ss_100C_1v60
     - A to Y fall slew
     - ps
     - 138.7
     - 137.7
     - 1.007
   * - ss_100C_1v60
     - B to Y rise slew
     - ps
     - 176.0
     - 174.8
     - 1.007
   * - ss_100C_1v60
     - B to Y fall slew
     - ps
     - 138.7
     - 137.7
     - 1.007
   * - ss_100C_1v60
     - A cycle energy
     - fJ
     - 31.47
     - 31.24
     - 1.007
   * - ss_100C_1v60
     - B cycle energy
     - fJ
     - 33.31
     - 33.07
     - 1.007
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 4.99
     - 4.99
     - 1.000
   * - ff_n40C_1v95
     - A capacitance
     - fF
     - 2.57
     - 2.52
     - 1.018
   * - ff_n40C_1v95
     - B capacitance
     - fF
     - 2.48
     - 2.45
     - 1.014
   * - ff_n40C_1v95
     - A to Y rise delay
     - ps
     - 104.6
     - 103.9
     - 1.006
   * - ff_n40C_1v95
     - A to Y fall delay
     - ps
     - 61.6
     - 61.2
     - 1.006
   * - ff_n40C_1v95
     - B to Y rise delay
     - ps
     - 112.4
     - 111.7
     - 1.006
   * - ff_n40C_1v95
     - B to Y fall delay
     - ps
     - 63.0
     - 62.7
     - 1.006
   * - ff_n40C_1v95
     - A to Y rise slew
     - ps
     - 110.2
     - 109.5
     - 1.007
   * - ff_n40C_1v95
     - A to Y fall slew
     - ps
     - 56.9
     - 56.2
     - 1.013
   * - ff_n40C_1v95
     - B to Y rise slew
     - ps
     - 117.7
     - 116.9
     - 1.006
   * - ff_n40C_1v95
     - B to Y fall slew
     - ps
     - 56.5
     - 56.0
     - 1.010
   * - ff_n40C_1v95
     - A cycle energy
     - fJ
     - 46.89
     - 46.57
     - 1.007
   * - ff_n40C_1v95
     - B cycle energy
     - fJ
     - 49.79
     - 49.45
     - 1.007
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 4.73
     - 4.73
     - 1.000

3.2 opshift_hd__nand2_2
-----------------------

The cell is compared with sky130_fd_sc_hd__nand2_2 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 5
     - 5
     - 1.000
   * - tt_025C_1v80
     - A capacitance
     - fF
     - 4.77
     - 4.83
     - 0.988
   * - tt_025C_1v80
     - B capacitance
     - fF
     - 4.66
     - 4.66
     - 0.999
   * - tt_025C_1v80
     - A to Y rise delay
     - ps
     - 110.6
     - 112.5
     - 0.983
   * - tt_025C_1v80
     - A to Y fall delay
     - ps
     - 82.0
     - 83.3
     - 0.984
   * - tt_025C_1v80
     - B to Y rise delay
     - ps
     - 121.5
     - 123.2
     - 0.986
   * - tt_025C_1v80
     - B to Y fall delay
     - ps
     - 86.7
     - 88.0
     - 0.985
   * - tt_025C_1v80
     - A to Y rise slew
     - ps
     - 113.8
     - 115.6
     - 0.984
   * - tt_025C_1v80
     - A to Y fall slew
     - ps
     - 78.8
     - 79.8
     - 0.987
   * - tt_025C_1v80
     - B to Y rise slew
     - ps
     - 123.1
     - 125.1
     - 0.984
   * - tt_025C_1v80
     - B to Y fall slew
     - ps
     - 78.6
     - 79.8
     - 0.985
   * - tt_025C_1v80
     - A cycle energy
     - fJ
     - 74.25
     - 75.73
     - 0.980
   * - tt_025C_1v80
     - B cycle energy
     - fJ
     - 80.36
     - 81.73
     - 0.983
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 2.91
     - 2.91
     - 1.000
   * - ss_100C_1v60
     - A capacitance
     - fF
     - 4.67
     - 4.72
     - 0.988
   * - ss_100C_1v60
     - B capacitance
     - fF
     - 4.55
     - 4.55
     - 0.999
   * - ss_100C_1v60
     - A to Y rise delay
     - ps
     - 145.3
     - 147.9
     - 0.982
   * - ss_100C_1v60
     - A to Y fall delay
     - ps
     - 124.9
     - 127.1
     - 0.983
   * - ss_100C_1v60
     - B to Y rise delay
     - ps
     - 160.1
     - 162.5
     - 0.985
   * - ss_100C_1v60
     - B to Y fall delay
     - ps
     - 134.5
     - 136.6
     - 0.985
   * - ss_100C_1v60
     - A to Y rise slew
     - ps
     - 153.6
     - 156.1
     - 0.984
   * - ss_100C_1v60
     - A to Y fall slew
     - ps
     - 128.7
     - 130.8
     - 0.984
   * - ss_100C_1v60
     - B to Y rise slew
     - ps
     - 165.8
     - 168.5
     - 0.984
   * - ss_100C_1v60
     - B to Y fall slew
     - ps
     - 128.7
     - 130.8
     - 0.984
   * - ss_100C_1v60
     - A cycle energy
     - fJ
     - 58.31
     - 59.48
     - 0.980
   * - ss_100C_1v60
     - B cycle energy
     - fJ
     - 62.98
     - 64.04
     - 0.983
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 8.87
     - 8.87
     - 1.000
   * - ff_n40C_1v95
     - A capacitance
     - fF
     - 4.85
     - 4.90
     - 0.988
   * - ff_n40C_1v95
     - B capacitance
     - fF
     - 4.74
     - 4.74
     - 0.999
   * - ff_n40C_1v95
     - A to Y rise delay
     - ps
     - 98.7
     - 100.3
     - 0.984
   * - ff_n40C_1v95
     - A to Y fall delay
     - ps
     - 58.4
     - 59.3
     - 0.986
   * - ff_n40C_1v95
     - B to Y rise delay
     - ps
     - 108.4
     - 109.9
     - 0.986
   * - ff_n40C_1v95
     - B to Y fall delay
     - ps
     - 60.9
     - 61.8
     - 0.986
   * - ff_n40C_1v95
     - A to Y rise slew
     - ps
     - 102.8
     - 104.5
     - 0.984
   * - ff_n40C_1v95
     - A to Y fall slew
     - ps
     - 54.0
     - 53.8
     - 1.004
   * - ff_n40C_1v95
     - B to Y rise slew
     - ps
     - 111.4
     - 113.2
     - 0.984
   * - ff_n40C_1v95
     - B to Y fall slew
     - ps
     - 53.1
     - 53.4
     - 0.994
   * - ff_n40C_1v95
     - A cycle energy
     - fJ
     - 87.31
     - 89.01
     - 0.981
   * - ff_n40C_1v95
     - B cycle energy
     - fJ
     - 94.50
     - 96.12
     - 0.983
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 9.46
     - 9.46
     - 1.000

3.3 opshift_hd__nand2_4
-----------------------

The cell is compared with sky130_fd_sc_hd__nand2_4 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 9
     - 9
     - 1.000
   * - tt_025C_1v80
     - A capacitance
     - fF
     - 9.27
     - 9.40
     - 0.986
   * - tt_025C_1v80
     - B capacitance
     - fF
     - 9.10
     - 9.41
     - 0.967
   * - tt_025C_1v80
     - A to Y rise delay
     - ps
     - 108.7
     - 111.3
     - 0.977
   * - tt_025C_1v80
     - A to Y fall delay
     - ps
     - 80.6
     - 82.5
     - 0.977
   * - tt_025C_1v80
     - B to Y rise delay
     - ps
     - 118.9
     - 122.1
     - 0.974
   * - tt_025C_1v80
     - B to Y fall delay
     - ps
     - 84.8
     - 87.2
     - 0.973
   * - tt_025C_1v80
     - A to Y rise slew
     - ps
     - 111.2
     - 114.2
     - 0.973
   * - tt_025C_1v80
     - A to Y fall slew
     - ps
     - 77.2
     - 78.9
     - 0.979
   * - tt_025C_1v80
     - B to Y rise slew
     - ps
     - 120.0
     - 123.3
     - 0.973
   * - tt_025C_1v80
     - B to Y fall slew
     - ps
     - 77.0
     - 78.9
     - 0.976
   * - tt_025C_1v80
     - A cycle energy
     - fJ
     - 145.14
     - 149.50
     - 0.971
   * - tt_025C_1v80
     - B cycle energy
     - fJ
     - 156.61
     - 161.44
     - 0.970
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 5.81
     - 5.81
     - 1.000
   * - ss_100C_1v60
     - A capacitance
     - fF
     - 9.06
     - 9.20
     - 0.985
   * - ss_100C_1v60
     - B capacitance
     - fF
     - 8.89
     - 9.20
     - 0.966
   * - ss_100C_1v60
     - A to Y rise delay
     - ps
     - 142.5
     - 146.2
     - 0.975
   * - ss_100C_1v60
     - A to Y fall delay
     - ps
     - 122.5
     - 125.6
     - 0.975
   * - ss_100C_1v60
     - B to Y rise delay
     - ps
     - 156.5
     - 160.8
     - 0.973
   * - ss_100C_1v60
     - B to Y fall delay
     - ps
     - 131.4
     - 135.2
     - 0.972
   * - ss_100C_1v60
     - A to Y rise slew
     - ps
     - 150.0
     - 154.2
     - 0.973
   * - ss_100C_1v60
     - A to Y fall slew
     - ps
     - 125.7
     - 129.2
     - 0.973
   * - ss_100C_1v60
     - B to Y rise slew
     - ps
     - 161.5
     - 166.0
     - 0.973
   * - ss_100C_1v60
     - B to Y fall slew
     - ps
     - 125.7
     - 129.2
     - 0.973
   * - ss_100C_1v60
     - A cycle energy
     - fJ
     - 113.95
     - 117.39
     - 0.971
   * - ss_100C_1v60
     - B cycle energy
     - fJ
     - 122.70
     - 126.49
     - 0.970
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 16.9
     - 16.9
     - 1.000
   * - ff_n40C_1v95
     - A capacitance
     - fF
     - 9.43
     - 9.56
     - 0.986
   * - ff_n40C_1v95
     - B capacitance
     - fF
     - 9.26
     - 9.57
     - 0.967
   * - ff_n40C_1v95
     - A to Y rise delay
     - ps
     - 97.0
     - 99.2
     - 0.977
   * - ff_n40C_1v95
     - A to Y fall delay
     - ps
     - 57.3
     - 58.7
     - 0.977
   * - ff_n40C_1v95
     - B to Y rise delay
     - ps
     - 106.2
     - 108.9
     - 0.975
   * - ff_n40C_1v95
     - B to Y fall delay
     - ps
     - 59.6
     - 61.3
     - 0.973
   * - ff_n40C_1v95
     - A to Y rise slew
     - ps
     - 100.7
     - 103.2
     - 0.976
   * - ff_n40C_1v95
     - A to Y fall slew
     - ps
     - 52.9
     - 53.2
     - 0.993
   * - ff_n40C_1v95
     - B to Y rise slew
     - ps
     - 108.7
     - 111.7
     - 0.973
   * - ff_n40C_1v95
     - B to Y fall slew
     - ps
     - 52.0
     - 52.8
     - 0.985
   * - ff_n40C_1v95
     - A cycle energy
     - fJ
     - 170.74
     - 175.75
     - 0.971
   * - ff_n40C_1v95
     - B cycle energy
     - fJ
     - 184.27
     - 189.91
     - 0.970
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 18.9
     - 18.9
     - 1.000

3.4 opshift_hd__nor2_1
----------------------

The cell is compared with sky130_fd_sc_hd__nor2_1 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 3
     - 3
     - 1.000
   * - tt_025C_1v80
     - A capacitance
     - fF
     - 2.53
     - 2.45
     - 1.034
   * - tt_025C_1v80
     - B capacitance
     - fF
     - 2.47
     - 2.50
     - 0.986
   * - tt_025C_1v80
     - A to Y rise delay
     - ps
     - 212.1
     - 225.2
     - 0.942
   * - tt_025C_1v80
     - A to Y fall delay
     - ps
     - 61.6
     - 65.0
     - 0.947
   * - tt_025C_1v80
     - B to Y rise delay
     - ps
     - 227.1
     - 210.8
     - 1.077
   * - tt_025C_1v80
     - B to Y fall delay
     - ps
     - 65.4
     - 61.3
     - 1.068
   * - tt_025C_1v80
     - A to Y rise slew
     - ps
     - 249.1
     - 247.2
     - 1.007
   * - tt_025C_1v80
     - A to Y fall slew
     - ps
     - 50.5
     - 53.1
     - 0.950
   * - tt_025C_1v80
     - B to Y rise slew
     - ps
     - 249.1
     - 247.2
     - 1.007
   * - tt_025C_1v80
     - B to Y fall slew
     - ps
     - 54.0
     - 49.6
     - 1.090
   * - tt_025C_1v80
     - A cycle energy
     - fJ
     - 40.21
     - 43.00
     - 0.935
   * - tt_025C_1v80
     - B cycle energy
     - fJ
     - 43.34
     - 39.96
     - 1.084
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 1.49
     - 1.49
     - 1.000
   * - ss_100C_1v60
     - A capacitance
     - fF
     - 2.48
     - 2.39
     - 1.036
   * - ss_100C_1v60
     - B capacitance
     - fF
     - 2.42
     - 2.44
     - 0.990
   * - ss_100C_1v60
     - A to Y rise delay
     - ps
     - 299.8
     - 318.2
     - 0.942
   * - ss_100C_1v60
     - A to Y fall delay
     - ps
     - 85.4
     - 90.7
     - 0.942
   * - ss_100C_1v60
     - B to Y rise delay
     - ps
     - 321.6
     - 297.2
     - 1.082
   * - ss_100C_1v60
     - B to Y fall delay
     - ps
     - 91.4
     - 84.8
     - 1.078
   * - ss_100C_1v60
     - A to Y rise slew
     - ps
     - 351.4
     - 348.0
     - 1.010
   * - ss_100C_1v60
     - A to Y fall slew
     - ps
     - 75.7
     - 80.5
     - 0.940
   * - ss_100C_1v60
     - B to Y rise slew
     - ps
     - 351.4
     - 348.0
     - 1.010
   * - ss_100C_1v60
     - B to Y fall slew
     - ps
     - 81.4
     - 74.9
     - 1.086
   * - ss_100C_1v60
     - A cycle energy
     - fJ
     - 30.92
     - 33.20
     - 0.932
   * - ss_100C_1v60
     - B cycle energy
     - fJ
     - 33.34
     - 30.85
     - 1.081
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 5.5
     - 5.44
     - 1.011
   * - ff_n40C_1v95
     - A capacitance
     - fF
     - 2.57
     - 2.49
     - 1.033
   * - ff_n40C_1v95
     - B capacitance
     - fF
     - 2.51
     - 2.54
     - 0.986
   * - ff_n40C_1v95
     - A to Y rise delay
     - ps
     - 174.7
     - 185.3
     - 0.943
   * - ff_n40C_1v95
     - A to Y fall delay
     - ps
     - 46.6
     - 49.1
     - 0.949
   * - ff_n40C_1v95
     - B to Y rise delay
     - ps
     - 186.8
     - 173.5
     - 1.076
   * - ff_n40C_1v95
     - B to Y fall delay
     - ps
     - 49.4
     - 46.6
     - 1.060
   * - ff_n40C_1v95
     - A to Y rise slew
     - ps
     - 207.7
     - 206.2
     - 1.007
   * - ff_n40C_1v95
     - A to Y fall slew
     - ps
     - 38.2
     - 39.7
     - 0.963
   * - ff_n40C_1v95
     - B to Y rise slew
     - ps
     - 207.7
     - 206.2
     - 1.007
   * - ff_n40C_1v95
     - B to Y fall slew
     - ps
     - 40.5
     - 37.4
     - 1.084
   * - ff_n40C_1v95
     - A cycle energy
     - fJ
     - 47.30
     - 50.49
     - 0.937
   * - ff_n40C_1v95
     - B cycle energy
     - fJ
     - 50.90
     - 46.99
     - 1.083
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 4.79
     - 4.79
     - 1.000

3.5 opshift_hd__nor2_2
----------------------

The cell is compared with sky130_fd_sc_hd__nor2_2 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 5
     - 5
     - 1.000
   * - tt_025C_1v80
     - A capacitance
     - fF
     - 4.77
     - 4.69
     - 1.017
   * - tt_025C_1v80
     - B capacitance
     - fF
     - 4.67
     - 4.83
     - 0.967
   * - tt_025C_1v80
     - A to Y rise delay
     - ps
     - 196.5
     - 219.8
     - 0.894
   * - tt_025C_1v80
     - A to Y fall delay
     - ps
     - 58.3
     - 63.6
     - 0.916
   * - tt_025C_1v80
     - B to Y rise delay
     - ps
     - 216.1
     - 199.9
     - 1.081
   * - tt_025C_1v80
     - B to Y fall delay
     - ps
     - 62.8
     - 59.1
     - 1.062
   * - tt_025C_1v80
     - A to Y rise slew
     - ps
     - 230.3
     - 234.0
     - 0.984
   * - tt_025C_1v80
     - A to Y fall slew
     - ps
     - 46.7
     - 51.2
     - 0.911
   * - tt_025C_1v80
     - B to Y rise slew
     - ps
     - 230.3
     - 234.0
     - 0.984
   * - tt_025C_1v80
     - B to Y fall slew
     - ps
     - 50.7
     - 47.0
     - 1.078
   * - tt_025C_1v80
     - A cycle energy
     - fJ
     - 74.26
     - 83.39
     - 0.890
   * - tt_025C_1v80
     - B cycle energy
     - fJ
     - 81.92
     - 75.73
     - 1.082
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 2.98
     - 2.98
     - 1.000
   * - ss_100C_1v60
     - A capacitance
     - fF
     - 4.67
     - 4.58
     - 1.019
   * - ss_100C_1v60
     - B capacitance
     - fF
     - 4.57
     - 4.72
     - 0.969
   * - ss_100C_1v60
     - A to Y rise delay
     - ps
     - 276.6
     - 309.7
     - 0.893
   * - ss_100C_1v60
     - A to Y fall delay
     - ps
     - 80.3
     - 88.5
     - 0.908
   * - ss_100C_1v60
     - B to Y rise delay
     - ps
     - 305.0
     - 281.3
     - 1.084
   * - ss_100C_1v60
     - B to Y fall delay
     - ps
     - 87.4
     - 81.5
     - 1.071
   * - ss_100C_1v60
     - A to Y rise slew
     - ps
     - 323.9
     - 328.6
     - 0.986
   * - ss_100C_1v60
     - A to Y fall slew
     - ps
     - 69.7
     - 77.5
     - 0.900
   * - ss_100C_1v60
     - B to Y rise slew
     - ps
     - 323.9
     - 328.6
     - 0.986
   * - ss_100C_1v60
     - B to Y fall slew
     - ps
     - 76.2
     - 70.7
     - 1.078
   * - ss_100C_1v60
     - A cycle energy
     - fJ
     - 57.41
     - 64.51
     - 0.890
   * - ss_100C_1v60
     - B cycle energy
     - fJ
     - 63.37
     - 58.57
     - 1.082
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 8.85
     - 8.87
     - 0.998
   * - ff_n40C_1v95
     - A capacitance
     - fF
     - 4.85
     - 4.77
     - 1.017
   * - ff_n40C_1v95
     - B capacitance
     - fF
     - 4.75
     - 4.91
     - 0.967
   * - ff_n40C_1v95
     - A to Y rise delay
     - ps
     - 162.3
     - 181.2
     - 0.895
   * - ff_n40C_1v95
     - A to Y fall delay
     - ps
     - 44.2
     - 48.1
     - 0.919
   * - ff_n40C_1v95
     - B to Y rise delay
     - ps
     - 178.2
     - 164.9
     - 1.080
   * - ff_n40C_1v95
     - B to Y fall delay
     - ps
     - 47.4
     - 45.1
     - 1.051
   * - ff_n40C_1v95
     - A to Y rise slew
     - ps
     - 192.4
     - 195.5
     - 0.984
   * - ff_n40C_1v95
     - A to Y fall slew
     - ps
     - 35.7
     - 38.5
     - 0.928
   * - ff_n40C_1v95
     - B to Y rise slew
     - ps
     - 192.4
     - 195.5
     - 0.984
   * - ff_n40C_1v95
     - B to Y fall slew
     - ps
     - 38.3
     - 35.8
     - 1.071
   * - ff_n40C_1v95
     - A cycle energy
     - fJ
     - 87.47
     - 97.97
     - 0.893
   * - ff_n40C_1v95
     - B cycle energy
     - fJ
     - 96.27
     - 89.16
     - 1.080
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 9.58
     - 9.58
     - 1.000

3.6 opshift_hd__nor2_4
----------------------

The cell is compared with sky130_fd_sc_hd__nor2_4 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 9
     - 9
     - 1.000
   * - tt_025C_1v80
     - A capacitance
     - fF
     - 9.29
     - 9.40
     - 0.989
   * - tt_025C_1v80
     - B capacitance
     - fF
     - 9.14
     - 9.53
     - 0.959
   * - tt_025C_1v80
     - A to Y rise delay
     - ps
     - 192.8
     - 218.2
     - 0.884
   * - tt_025C_1v80
     - A to Y fall delay
     - ps
     - 57.5
     - 63.3
     - 0.908
   * - tt_025C_1v80
     - B to Y rise delay
     - ps
     - 211.1
     - 199.2
     - 1.060
   * - tt_025C_1v80
     - B to Y fall delay
     - ps
     - 61.8
     - 58.9
     - 1.048
   * - tt_025C_1v80
     - A to Y rise slew
     - ps
     - 225.0
     - 232.6
     - 0.968
   * - tt_025C_1v80
     - A to Y fall slew
     - ps
     - 45.7
     - 50.8
     - 0.901
   * - tt_025C_1v80
     - B to Y rise slew
     - ps
     - 225.0
     - 232.6
     - 0.968
   * - tt_025C_1v80
     - B to Y fall slew
     - ps
     - 49.5
     - 46.7
     - 1.059
   * - tt_025C_1v80
     - A cycle energy
     - fJ
     - 145.22
     - 165.37
     - 0.878
   * - tt_025C_1v80
     - B cycle energy
     - fJ
     - 159.61
     - 150.63
     - 1.060
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 5.96
     - 5.96
     - 1.000
   * - ss_100C_1v60
     - A capacitance
     - fF
     - 9.09
     - 9.18
     - 0.990
   * - ss_100C_1v60
     - B capacitance
     - fF
     - 8.94
     - 9.30
     - 0.960
   * - ss_100C_1v60
     - A to Y rise delay
     - ps
     - 271.2
     - 307.5
     - 0.882
   * - ss_100C_1v60
     - A to Y fall delay
     - ps
     - 79.1
     - 88.1
     - 0.898
   * - ss_100C_1v60
     - B to Y rise delay
     - ps
     - 297.8
     - 280.3
     - 1.062
   * - ss_100C_1v60
     - B to Y fall delay
     - ps
     - 85.8
     - 81.2
     - 1.056
   * - ss_100C_1v60
     - A to Y rise slew
     - ps
     - 316.5
     - 326.7
     - 0.969
   * - ss_100C_1v60
     - A to Y fall slew
     - ps
     - 68.0
     - 76.7
     - 0.886
   * - ss_100C_1v60
     - B to Y rise slew
     - ps
     - 316.5
     - 326.7
     - 0.969
   * - ss_100C_1v60
     - B to Y fall slew
     - ps
     - 74.3
     - 70.3
     - 1.057
   * - ss_100C_1v60
     - A cycle energy
     - fJ
     - 112.23
     - 128.00
     - 0.877
   * - ss_100C_1v60
     - B cycle energy
     - fJ
     - 123.45
     - 116.54
     - 1.059
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 16.5
     - 16.6
     - 0.998
   * - ff_n40C_1v95
     - A capacitance
     - fF
     - 9.45
     - 9.56
     - 0.989
   * - ff_n40C_1v95
     - B capacitance
     - fF
     - 9.29
     - 9.69
     - 0.959
   * - ff_n40C_1v95
     - A to Y rise delay
     - ps
     - 159.2
     - 179.9
     - 0.885
   * - ff_n40C_1v95
     - A to Y fall delay
     - ps
     - 43.8
     - 47.9
     - 0.915
   * - ff_n40C_1v95
     - B to Y rise delay
     - ps
     - 174.1
     - 164.3
     - 1.059
   * - ff_n40C_1v95
     - B to Y fall delay
     - ps
     - 46.9
     - 45.0
     - 1.043
   * - ff_n40C_1v95
     - A to Y rise slew
     - ps
     - 188.1
     - 194.4
     - 0.968
   * - ff_n40C_1v95
     - A to Y fall slew
     - ps
     - 35.3
     - 38.2
     - 0.923
   * - ff_n40C_1v95
     - B to Y rise slew
     - ps
     - 188.1
     - 194.4
     - 0.968
   * - ff_n40C_1v95
     - B to Y fall slew
     - ps
     - 37.7
     - 35.6
     - 1.058
   * - ff_n40C_1v95
     - A cycle energy
     - fJ
     - 171.11
     - 194.31
     - 0.881
   * - ff_n40C_1v95
     - B cycle energy
     - fJ
     - 187.64
     - 177.33
     - 1.058
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 19.2
     - 19.2
     - 1.000

3.7 opshift_hd__a21oi_1
-----------------------

The cell is compared with sky130_fd_sc_hd__a21oi_1 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 4
     - 4
     - 1.000
   * - tt_025C_1v80
     - A1 capacitance
     - fF
     - 2.47
     - 2.61
     - 0.948
   * - tt_025C_1v80
     - A2 capacitance
     - fF
     - 2.37
     - 2.36
     - 1.005
   * - tt_025C_1v80
     - B1 capacitance
     - fF
     - 2.54
     - 2.57
     - 0.990
   * - tt_025C_1v80
     - A1 to Y rise delay
     - ps
     - 233.9
     - 239.2
     - 0.978
   * - tt_025C_1v80
     - A1 to Y fall delay
     - ps
     - 96.8
     - 98.8
     - 0.980
   * - tt_025C_1v80
     - A2 to Y rise delay
     - ps
     - 252.6
     - 256.5
     - 0.985
   * - tt_025C_1v80
     - A2 to Y fall delay
     - ps
     - 99.7
     - 101.2
     - 0.985
   * - tt_025C_1v80
     - B1 to Y rise delay
     - ps
     - 230.4
     - 233.9
     - 0.985
   * - tt_025C_1v80
     - B1 to Y fall delay
     - ps
     - 61.2
     - 62.0
     - 0.986
   * - tt_025C_1v80
     - A1 to Y rise slew
     - ps
     - 246.0
     - 250.8
     - 0.981
   * - tt_025C_1v80
     - A1 to Y fall slew
     - ps
     - 92.6
     - 94.5
     - 0.980
   * - tt_025C_1v80
     - A2 to Y rise slew
     - ps
     - 263.0
     - 267.7
     - 0.982
   * - tt_025C_1v80
     - A2 to Y fall slew
     - ps
     - 92.7
     - 94.5
     - 0.980
   * - tt_025C_1v80
     - B1 to Y rise slew
     - ps
     - 263.0
     - 267.7
     - 0.982
   * - tt_025C_1v80
     - B1 to Y fall slew
     - ps
     - 54.7
     - 55.1
     - 0.992
   * - tt_025C_1v80
     - A1 cycle energy
     - fJ
     - 44.42
     - 45.44
     - 0.978
   * - tt_025C_1v80
     - A2 cycle energy
     - fJ
     - 46.85
     - 47.71
     - 0.982
   * - tt_025C_1v80
     - B1 cycle energy
     - fJ
     - 42.49
     - 43.33
     - 0.981
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 1.51
     - 1.51
     - 1.000
   * - ss_100C_1v60
     - A1 capacitance
     - fF
     - 2.42
     - 2.55
     - 0.949
   * - ss_100C_1v60
     - A2 capacitance
     - fF
     - 2.32
     - 2.30
     - 1.006
   * - ss_100C_1v60
     - B1 capacitance
     - fF
     - 2.49
     - 2.51
     - 0.990
   * - ss_100C_1v60
     - A1 to Y rise delay
     - ps
     - 331.3
     - 338.6
     - 0.978
   * - ss_100C_1v60
     - A1 to Y fall delay
     - ps
     - 150.1
     - 153.3
     - 0.979
   * - ss_100C_1v60
     - A2 to Y rise delay
     - ps
     - 358.2
     - 363.6
     - 0.985
   * - ss_100C_1v60
     - A2 to Y fall delay
     - ps
     - 156.7
     - 159.2
     - 0.985
   * - ss_100C_1v60
     - B1 to Y rise delay
     - ps
     - 326.4
     - 331.3
     - 0.985
   * - ss_100C_1v60
     - B1 to Y fall delay
     - ps
     - 84.7
     - 86.0
     - 0.985
   * - ss_100C_1v60
     - A1 to Y rise slew
     - ps
     - 346.6
     - 353.3
     - 0.981
   * - ss_100C_1v60
     - A1 to Y fall slew
     - ps
     - 152.0
     - 154.9
     - 0.981
   * - ss_100C_1v60
     - A2 to Y rise slew
     - ps
     - 370.1
     - 376.5
     - 0.983
   * - ss_100C_1v60
     - A2 to Y fall slew
     - ps
     - 152.0
     - 154.9
     - 0.981
   * - ss_100C_1v60
     - B1 to Y rise slew
     - ps
     - 370.1
     - 376.5
     - 0.983
   * - ss_100C_1v60
     - B1 to Y fall slew
     - ps
     - 82.6
     - 84.1
     - 0.981
   * - ss_100C_1v60
     - A1 cycle energy
     - fJ
     - 34.13
     - 35.01
     - 0.975
   * - ss_100C_1v60
     - A2 cycle energy
     - fJ
     - 35.75
     - 36.50
     - 0.980
   * - ss_100C_1v60
     - B1 cycle energy
     - fJ
     - 32.47
     - 33.21
     - 0.978
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 6.42
     - 6.44
     - 0.998
   * - ff_n40C_1v95
     - A1 capacitance
     - fF
     - 2.51
     - 2.65
     - 0.949
   * - ff_n40C_1v95
     - A2 capacitance
     - fF
     - 2.41
     - 2.40
     - 1.004
   * - ff_n40C_1v95
     - B1 capacitance
     - fF
     - 2.58
     - 2.61
     - 0.990
   * - ff_n40C_1v95
     - A1 to Y rise delay
     - ps
     - 192.3
     - 196.6
     - 0.978
   * - ff_n40C_1v95
     - A1 to Y fall delay
     - ps
     - 67.8
     - 69.1
     - 0.981
   * - ff_n40C_1v95
     - A2 to Y rise delay
     - ps
     - 207.4
     - 210.7
     - 0.984
   * - ff_n40C_1v95
     - A2 to Y fall delay
     - ps
     - 69.2
     - 70.3
     - 0.985
   * - ff_n40C_1v95
     - B1 to Y rise delay
     - ps
     - 189.0
     - 191.8
     - 0.985
   * - ff_n40C_1v95
     - B1 to Y fall delay
     - ps
     - 46.4
     - 47.2
     - 0.982
   * - ff_n40C_1v95
     - A1 to Y rise slew
     - ps
     - 205.2
     - 209.2
     - 0.981
   * - ff_n40C_1v95
     - A1 to Y fall slew
     - ps
     - 62.2
     - 63.0
     - 0.988
   * - ff_n40C_1v95
     - A2 to Y rise slew
     - ps
     - 219.5
     - 223.5
     - 0.982
   * - ff_n40C_1v95
     - A2 to Y fall slew
     - ps
     - 62.0
     - 63.0
     - 0.984
   * - ff_n40C_1v95
     - B1 to Y rise slew
     - ps
     - 219.5
     - 223.5
     - 0.982
   * - ff_n40C_1v95
     - B1 to Y fall slew
     - ps
     - 41.1
     - 41.1
     - 1.000
   * - ff_n40C_1v95
     - A1 cycle energy
     - fJ
     - 52.12
     - 53.28
     - 0.978
   * - ff_n40C_1v95
     - A2 cycle energy
     - fJ
     - 55.06
     - 56.05
     - 0.982
   * - ff_n40C_1v95
     - B1 cycle energy
     - fJ
     - 49.99
     - 50.95
     - 0.981
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 4.78
     - 4.78
     - 1.000

3.8 opshift_hd__a21oi_2
-----------------------

The cell is compared with sky130_fd_sc_hd__a21oi_2 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 8
     - 7
     - 1.143
   * - tt_025C_1v80
     - A1 capacitance
     - fF
     - 4.68
     - 4.67
     - 1.003
   * - tt_025C_1v80
     - A2 capacitance
     - fF
     - 4.53
     - 5.04
     - 0.900
   * - tt_025C_1v80
     - B1 capacitance
     - fF
     - 4.73
     - 4.82
     - 0.982
   * - tt_025C_1v80
     - A1 to Y rise delay
     - ps
     - 223.4
     - 228.5
     - 0.978
   * - tt_025C_1v80
     - A1 to Y fall delay
     - ps
     - 92.5
     - 94.6
     - 0.977
   * - tt_025C_1v80
     - A2 to Y rise delay
     - ps
     - 245.7
     - 248.4
     - 0.989
   * - tt_025C_1v80
     - A2 to Y fall delay
     - ps
     - 96.9
     - 98.3
     - 0.986
   * - tt_025C_1v80
     - B1 to Y rise delay
     - ps
     - 218.3
     - 222.1
     - 0.983
   * - tt_025C_1v80
     - B1 to Y fall delay
     - ps
     - 57.9
     - 59.5
     - 0.973
   * - tt_025C_1v80
     - A1 to Y rise slew
     - ps
     - 228.3
     - 237.6
     - 0.961
   * - tt_025C_1v80
     - A1 to Y fall slew
     - ps
     - 87.4
     - 90.1
     - 0.970
   * - tt_025C_1v80
     - A2 to Y rise slew
     - ps
     - 247.4
     - 253.9
     - 0.975
   * - tt_025C_1v80
     - A2 to Y fall slew
     - ps
     - 87.4
     - 90.1
     - 0.970
   * - tt_025C_1v80
     - B1 to Y rise slew
     - ps
     - 247.4
     - 253.9
     - 0.975
   * - tt_025C_1v80
     - B1 to Y fall slew
     - ps
     - 51.6
     - 52.2
     - 0.989
   * - tt_025C_1v80
     - A1 cycle energy
     - fJ
     - 84.20
     - 86.55
     - 0.973
   * - tt_025C_1v80
     - A2 cycle energy
     - fJ
     - 89.91
     - 91.80
     - 0.979
   * - tt_025C_1v80
     - B1 cycle energy
     - fJ
     - 79.68
     - 81.85
     - 0.973
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 3.02
     - 3.02
     - 1.000
   * - ss_100C_1v60
     - A1 capacitance
     - fF
     - 4.58
     - 4.55
     - 1.005
   * - ss_100C_1v60
     - A2 capacitance
     - fF
     - 4.42
     - 4.93
     - 0.898
   * - ss_100C_1v60
     - B1 capacitance
     - fF
     - 4.63
     - 4.72
     - 0.981
   * - ss_100C_1v60
     - A1 to Y rise delay
     - ps
     - 315.7
     - 322.9
     - 0.978
   * - ss_100C_1v60
     - A1 to Y fall delay
     - ps
     - 142.7
     - 146.2
     - 0.976
   * - ss_100C_1v60
     - A2 to Y rise delay
     - ps
     - 348.2
     - 351.5
     - 0.990
   * - ss_100C_1v60
     - A2 to Y fall delay
     - ps
     - 151.8
     - 154.2
     - 0.984
   * - ss_100C_1v60
     - B1 to Y rise delay
     - ps
     - 308.3
     - 313.6
     - 0.983
   * - ss_100C_1v60
     - B1 to Y fall delay
     - ps
     - 79.6
     - 82.1
     - 0.970
   * - ss_100C_1v60
     - A1 to Y rise slew
     - ps
     - 320.7
     - 333.8
     - 0.961
   * - ss_100C_1v60
     - A1 to Y fall slew
     - ps
     - 143.0
     - 147.4
     - 0.970
   * - ss_100C_1v60
     - A2 to Y rise slew
     - ps
     - 347.2
     - 356.2
     - 0.975
   * - ss_100C_1v60
     - A2 to Y fall slew
     - ps
     - 143.0
     - 147.4
     - 0.970
   * - ss_100C_1v60
     - B1 to Y rise slew
     - ps
     - 347.2
     - 356.2
     - 0.975
   * - ss_100C_1v60
     - B1 to Y fall slew
     - ps
     - 77.7
     - 79.3
     - 0.981
   * - ss_100C_1v60
     - A1 cycle energy
     - fJ
     - 65.03
     - 66.85
     - 0.973
   * - ss_100C_1v60
     - A2 cycle energy
     - fJ
     - 68.94
     - 70.45
     - 0.979
   * - ss_100C_1v60
     - B1 cycle energy
     - fJ
     - 61.19
     - 62.89
     - 0.973
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 11
     - 10
     - 1.098
   * - ff_n40C_1v95
     - A1 capacitance
     - fF
     - 4.76
     - 4.74
     - 1.003
   * - ff_n40C_1v95
     - A2 capacitance
     - fF
     - 4.61
     - 5.12
     - 0.901
   * - ff_n40C_1v95
     - B1 capacitance
     - fF
     - 4.81
     - 4.90
     - 0.982
   * - ff_n40C_1v95
     - A1 to Y rise delay
     - ps
     - 183.8
     - 188.0
     - 0.978
   * - ff_n40C_1v95
     - A1 to Y fall delay
     - ps
     - 65.0
     - 66.3
     - 0.979
   * - ff_n40C_1v95
     - A2 to Y rise delay
     - ps
     - 201.8
     - 204.3
     - 0.988
   * - ff_n40C_1v95
     - A2 to Y fall delay
     - ps
     - 67.4
     - 68.4
     - 0.985
   * - ff_n40C_1v95
     - B1 to Y rise delay
     - ps
     - 179.4
     - 182.6
     - 0.983
   * - ff_n40C_1v95
     - B1 to Y fall delay
     - ps
     - 44.1
     - 45.4
     - 0.971
   * - ff_n40C_1v95
     - A1 to Y rise slew
     - ps
     - 190.9
     - 198.5
     - 0.962
   * - ff_n40C_1v95
     - A1 to Y fall slew
     - ps
     - 58.6
     - 60.2
     - 0.974
   * - ff_n40C_1v95
     - A2 to Y rise slew
     - ps
     - 207.0
     - 212.3
     - 0.975
   * - ff_n40C_1v95
     - A2 to Y fall slew
     - ps
     - 58.5
     - 60.2
     - 0.972
   * - ff_n40C_1v95
     - B1 to Y rise slew
     - ps
     - 207.0
     - 212.3
     - 0.975
   * - ff_n40C_1v95
     - B1 to Y fall slew
     - ps
     - 39.1
     - 39.3
     - 0.994
   * - ff_n40C_1v95
     - A1 cycle energy
     - fJ
     - 98.86
     - 101.60
     - 0.973
   * - ff_n40C_1v95
     - A2 cycle energy
     - fJ
     - 105.71
     - 107.93
     - 0.979
   * - ff_n40C_1v95
     - B1 cycle energy
     - fJ
     - 93.85
     - 96.41
     - 0.973
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 9.57
     - 9.57
     - 1.000

3.9 opshift_hd__a21oi_4
-----------------------

The cell is compared with sky130_fd_sc_hd__a21oi_4 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 14
     - 13
     - 1.077
   * - tt_025C_1v80
     - A1 capacitance
     - fF
     - 9.06
     - 9.25
     - 0.979
   * - tt_025C_1v80
     - A2 capacitance
     - fF
     - 8.85
     - 9.87
     - 0.897
   * - tt_025C_1v80
     - B1 capacitance
     - fF
     - 9.26
     - 9.48
     - 0.976
   * - tt_025C_1v80
     - A1 to Y rise delay
     - ps
     - 216.4
     - 224.5
     - 0.964
   * - tt_025C_1v80
     - A1 to Y fall delay
     - ps
     - 90.1
     - 93.1
     - 0.967
   * - tt_025C_1v80
     - A2 to Y rise delay
     - ps
     - 237.9
     - 246.5
     - 0.965
   * - tt_025C_1v80
     - A2 to Y fall delay
     - ps
     - 94.1
     - 97.7
     - 0.963
   * - tt_025C_1v80
     - B1 to Y rise delay
     - ps
     - 213.0
     - 221.9
     - 0.960
   * - tt_025C_1v80
     - B1 to Y fall delay
     - ps
     - 57.0
     - 59.0
     - 0.965
   * - tt_025C_1v80
     - A1 to Y rise slew
     - ps
     - 222.1
     - 233.8
     - 0.950
   * - tt_025C_1v80
     - A1 to Y fall slew
     - ps
     - 84.5
     - 88.3
     - 0.958
   * - tt_025C_1v80
     - A2 to Y rise slew
     - ps
     - 240.3
     - 251.4
     - 0.956
   * - tt_025C_1v80
     - A2 to Y fall slew
     - ps
     - 84.6
     - 88.3
     - 0.958
   * - tt_025C_1v80
     - B1 to Y rise slew
     - ps
     - 240.3
     - 251.4
     - 0.956
   * - tt_025C_1v80
     - B1 to Y fall slew
     - ps
     - 50.4
     - 52.0
     - 0.970
   * - tt_025C_1v80
     - A1 cycle energy
     - fJ
     - 162.79
     - 169.80
     - 0.959
   * - tt_025C_1v80
     - A2 cycle energy
     - fJ
     - 173.78
     - 181.27
     - 0.959
   * - tt_025C_1v80
     - B1 cycle energy
     - fJ
     - 154.85
     - 162.43
     - 0.953
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 6.04
     - 6.04
     - 1.000
   * - ss_100C_1v60
     - A1 capacitance
     - fF
     - 8.85
     - 9.03
     - 0.980
   * - ss_100C_1v60
     - A2 capacitance
     - fF
     - 8.64
     - 9.65
     - 0.896
   * - ss_100C_1v60
     - B1 capacitance
     - fF
     - 9.05
     - 9.28
     - 0.976
   * - ss_100C_1v60
     - A1 to Y rise delay
     - ps
     - 305.7
     - 317.1
     - 0.964
   * - ss_100C_1v60
     - A1 to Y fall delay
     - ps
     - 138.7
     - 143.6
     - 0.966
   * - ss_100C_1v60
     - A2 to Y rise delay
     - ps
     - 336.7
     - 348.8
     - 0.965
   * - ss_100C_1v60
     - A2 to Y fall delay
     - ps
     - 147.2
     - 153.1
     - 0.962
   * - ss_100C_1v60
     - B1 to Y rise delay
     - ps
     - 300.6
     - 313.3
     - 0.960
   * - ss_100C_1v60
     - B1 to Y fall delay
     - ps
     - 78.2
     - 81.3
     - 0.962
   * - ss_100C_1v60
     - A1 to Y rise slew
     - ps
     - 312.0
     - 328.6
     - 0.950
   * - ss_100C_1v60
     - A1 to Y fall slew
     - ps
     - 138.3
     - 144.4
     - 0.958
   * - ss_100C_1v60
     - A2 to Y rise slew
     - ps
     - 337.1
     - 352.6
     - 0.956
   * - ss_100C_1v60
     - A2 to Y fall slew
     - ps
     - 138.3
     - 144.4
     - 0.958
   * - ss_100C_1v60
     - B1 to Y rise slew
     - ps
     - 337.1
     - 352.6
     - 0.956
   * - ss_100C_1v60
     - B1 to Y fall slew
     - ps
     - 75.3
     - 78.9
     - 0.955
   * - ss_100C_1v60
     - A1 cycle energy
     - fJ
     - 125.56
     - 131.31
     - 0.956
   * - ss_100C_1v60
     - A2 cycle energy
     - fJ
     - 133.15
     - 139.23
     - 0.956
   * - ss_100C_1v60
     - B1 cycle energy
     - fJ
     - 118.75
     - 124.89
     - 0.951
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 20.4
     - 19.6
     - 1.042
   * - ff_n40C_1v95
     - A1 capacitance
     - fF
     - 9.22
     - 9.41
     - 0.980
   * - ff_n40C_1v95
     - A2 capacitance
     - fF
     - 9.01
     - 10.03
     - 0.899
   * - ff_n40C_1v95
     - B1 capacitance
     - fF
     - 9.42
     - 9.64
     - 0.976
   * - ff_n40C_1v95
     - A1 to Y rise delay
     - ps
     - 178.2
     - 184.8
     - 0.964
   * - ff_n40C_1v95
     - A1 to Y fall delay
     - ps
     - 63.4
     - 65.4
     - 0.969
   * - ff_n40C_1v95
     - A2 to Y rise delay
     - ps
     - 195.5
     - 202.8
     - 0.964
   * - ff_n40C_1v95
     - A2 to Y fall delay
     - ps
     - 65.6
     - 68.0
     - 0.964
   * - ff_n40C_1v95
     - B1 to Y rise delay
     - ps
     - 175.2
     - 182.4
     - 0.961
   * - ff_n40C_1v95
     - B1 to Y fall delay
     - ps
     - 43.5
     - 45.1
     - 0.964
   * - ff_n40C_1v95
     - A1 to Y rise slew
     - ps
     - 185.7
     - 195.4
     - 0.951
   * - ff_n40C_1v95
     - A1 to Y fall slew
     - ps
     - 57.1
     - 59.0
     - 0.969
   * - ff_n40C_1v95
     - A2 to Y rise slew
     - ps
     - 201.1
     - 210.3
     - 0.956
   * - ff_n40C_1v95
     - A2 to Y fall slew
     - ps
     - 56.8
     - 59.0
     - 0.963
   * - ff_n40C_1v95
     - B1 to Y rise slew
     - ps
     - 201.1
     - 210.3
     - 0.956
   * - ff_n40C_1v95
     - B1 to Y fall slew
     - ps
     - 38.5
     - 39.2
     - 0.983
   * - ff_n40C_1v95
     - A1 cycle energy
     - fJ
     - 191.25
     - 199.33
     - 0.959
   * - ff_n40C_1v95
     - A2 cycle energy
     - fJ
     - 204.48
     - 213.14
     - 0.959
   * - ff_n40C_1v95
     - B1 cycle energy
     - fJ
     - 182.50
     - 191.30
     - 0.954
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 19.1
     - 19.1
     - 1.000

3.10 opshift_hd__o21ai_1
------------------------

The cell is compared with sky130_fd_sc_hd__o21ai_1 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 5
     - 4
     - 1.250
   * - tt_025C_1v80
     - A1 capacitance
     - fF
     - 2.36
     - 2.34
     - 1.009
   * - tt_025C_1v80
     - A2 capacitance
     - fF
     - 2.45
     - 2.70
     - 0.910
   * - tt_025C_1v80
     - B1 capacitance
     - fF
     - 2.55
     - 2.22
     - 1.153
   * - tt_025C_1v80
     - A1 to Y rise delay
     - ps
     - 262.3
     - 251.1
     - 1.045
   * - tt_025C_1v80
     - A1 to Y fall delay
     - ps
     - 103.7
     - 99.6
     - 1.041
   * - tt_025C_1v80
     - A2 to Y rise delay
     - ps
     - 246.5
     - 239.0
     - 1.031
   * - tt_025C_1v80
     - A2 to Y fall delay
     - ps
     - 96.4
     - 93.6
     - 1.030
   * - tt_025C_1v80
     - B1 to Y rise delay
     - ps
     - 118.5
     - 152.9
     - 0.775
   * - tt_025C_1v80
     - B1 to Y fall delay
     - ps
     - 96.4
     - 92.8
     - 1.039
   * - tt_025C_1v80
     - A1 to Y rise slew
     - ps
     - 277.1
     - 265.3
     - 1.045
   * - tt_025C_1v80
     - A1 to Y fall slew
     - ps
     - 92.3
     - 88.8
     - 1.039
   * - tt_025C_1v80
     - A2 to Y rise slew
     - ps
     - 277.1
     - 265.3
     - 1.045
   * - tt_025C_1v80
     - A2 to Y fall slew
     - ps
     - 85.6
     - 82.4
     - 1.038
   * - tt_025C_1v80
     - B1 to Y rise slew
     - ps
     - 138.6
     - 190.6
     - 0.727
   * - tt_025C_1v80
     - B1 to Y fall slew
     - ps
     - 92.2
     - 88.8
     - 1.038
   * - tt_025C_1v80
     - A1 cycle energy
     - fJ
     - 48.05
     - 46.01
     - 1.044
   * - tt_025C_1v80
     - A2 cycle energy
     - fJ
     - 44.85
     - 43.20
     - 1.038
   * - tt_025C_1v80
     - B1 cycle energy
     - fJ
     - 44.13
     - 42.32
     - 1.043
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 1.83
     - 1.79
     - 1.023
   * - ss_100C_1v60
     - A1 capacitance
     - fF
     - 2.31
     - 2.29
     - 1.009
   * - ss_100C_1v60
     - A2 capacitance
     - fF
     - 2.39
     - 2.63
     - 0.910
   * - ss_100C_1v60
     - B1 capacitance
     - fF
     - 2.50
     - 2.16
     - 1.157
   * - ss_100C_1v60
     - A1 to Y rise delay
     - ps
     - 373.6
     - 355.8
     - 1.050
   * - ss_100C_1v60
     - A1 to Y fall delay
     - ps
     - 162.9
     - 155.7
     - 1.046
   * - ss_100C_1v60
     - A2 to Y rise delay
     - ps
     - 350.5
     - 338.4
     - 1.036
   * - ss_100C_1v60
     - A2 to Y fall delay
     - ps
     - 150.5
     - 145.4
     - 1.035
   * - ss_100C_1v60
     - B1 to Y rise delay
     - ps
     - 156.6
     - 209.2
     - 0.749
   * - ss_100C_1v60
     - B1 to Y fall delay
     - ps
     - 149.2
     - 142.6
     - 1.046
   * - ss_100C_1v60
     - A1 to Y rise slew
     - ps
     - 391.2
     - 372.8
     - 1.049
   * - ss_100C_1v60
     - A1 to Y fall slew
     - ps
     - 151.7
     - 145.5
     - 1.043
   * - ss_100C_1v60
     - A2 to Y rise slew
     - ps
     - 391.2
     - 372.8
     - 1.049
   * - ss_100C_1v60
     - A2 to Y fall slew
     - ps
     - 141.0
     - 135.2
     - 1.042
   * - ss_100C_1v60
     - B1 to Y rise slew
     - ps
     - 187.7
     - 267.7
     - 0.701
   * - ss_100C_1v60
     - B1 to Y fall slew
     - ps
     - 151.7
     - 145.5
     - 1.043
   * - ss_100C_1v60
     - A1 cycle energy
     - fJ
     - 36.51
     - 35.20
     - 1.037
   * - ss_100C_1v60
     - A2 cycle energy
     - fJ
     - 34.11
     - 33.07
     - 1.031
   * - ss_100C_1v60
     - B1 cycle energy
     - fJ
     - 34.80
     - 33.14
     - 1.050
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 7.76
     - 6.08
     - 1.277
   * - ff_n40C_1v95
     - A1 capacitance
     - fF
     - 2.40
     - 2.38
     - 1.009
   * - ff_n40C_1v95
     - A2 capacitance
     - fF
     - 2.49
     - 2.74
     - 0.911
   * - ff_n40C_1v95
     - B1 capacitance
     - fF
     - 2.59
     - 2.26
     - 1.149
   * - ff_n40C_1v95
     - A1 to Y rise delay
     - ps
     - 214.3
     - 205.9
     - 1.041
   * - ff_n40C_1v95
     - A1 to Y fall delay
     - ps
     - 71.7
     - 69.2
     - 1.035
   * - ff_n40C_1v95
     - A2 to Y rise delay
     - ps
     - 201.5
     - 195.8
     - 1.029
   * - ff_n40C_1v95
     - A2 to Y fall delay
     - ps
     - 67.1
     - 65.5
     - 1.025
   * - ff_n40C_1v95
     - B1 to Y rise delay
     - ps
     - 105.4
     - 123.9
     - 0.851
   * - ff_n40C_1v95
     - B1 to Y fall delay
     - ps
     - 67.6
     - 65.3
     - 1.034
   * - ff_n40C_1v95
     - A1 to Y rise slew
     - ps
     - 230.4
     - 221.3
     - 1.041
   * - ff_n40C_1v95
     - A1 to Y fall slew
     - ps
     - 61.4
     - 59.1
     - 1.039
   * - ff_n40C_1v95
     - A2 to Y rise slew
     - ps
     - 230.4
     - 221.3
     - 1.041
   * - ff_n40C_1v95
     - A2 to Y fall slew
     - ps
     - 57.0
     - 54.8
     - 1.040
   * - ff_n40C_1v95
     - B1 to Y rise slew
     - ps
     - 124.2
     - 153.1
     - 0.812
   * - ff_n40C_1v95
     - B1 to Y fall slew
     - ps
     - 61.7
     - 59.3
     - 1.041
   * - ff_n40C_1v95
     - A1 cycle energy
     - fJ
     - 56.35
     - 54.07
     - 1.042
   * - ff_n40C_1v95
     - A2 cycle energy
     - fJ
     - 52.63
     - 50.79
     - 1.036
   * - ff_n40C_1v95
     - B1 cycle energy
     - fJ
     - 51.62
     - 49.64
     - 1.040
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 5.94
     - 5.31
     - 1.118

3.11 opshift_hd__o21ai_2
------------------------

The cell is compared with sky130_fd_sc_hd__o21ai_2 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 8
     - 7
     - 1.143
   * - tt_025C_1v80
     - A1 capacitance
     - fF
     - 4.55
     - 5.15
     - 0.884
   * - tt_025C_1v80
     - A2 capacitance
     - fF
     - 4.68
     - 4.66
     - 1.005
   * - tt_025C_1v80
     - B1 capacitance
     - fF
     - 4.74
     - 4.81
     - 0.985
   * - tt_025C_1v80
     - A1 to Y rise delay
     - ps
     - 245.8
     - 253.8
     - 0.968
   * - tt_025C_1v80
     - A1 to Y fall delay
     - ps
     - 97.7
     - 100.7
     - 0.969
   * - tt_025C_1v80
     - A2 to Y rise delay
     - ps
     - 227.0
     - 234.7
     - 0.967
   * - tt_025C_1v80
     - A2 to Y fall delay
     - ps
     - 89.6
     - 92.2
     - 0.971
   * - tt_025C_1v80
     - B1 to Y rise delay
     - ps
     - 110.0
     - 113.9
     - 0.966
   * - tt_025C_1v80
     - B1 to Y fall delay
     - ps
     - 90.8
     - 93.0
     - 0.976
   * - tt_025C_1v80
     - A1 to Y rise slew
     - ps
     - 252.7
     - 263.1
     - 0.960
   * - tt_025C_1v80
     - A1 to Y fall slew
     - ps
     - 85.2
     - 88.2
     - 0.967
   * - tt_025C_1v80
     - A2 to Y rise slew
     - ps
     - 252.7
     - 263.1
     - 0.961
   * - tt_025C_1v80
     - A2 to Y fall slew
     - ps
     - 77.8
     - 81.4
     - 0.955
   * - tt_025C_1v80
     - B1 to Y rise slew
     - ps
     - 128.8
     - 132.9
     - 0.969
   * - tt_025C_1v80
     - B1 to Y fall slew
     - ps
     - 85.2
     - 88.1
     - 0.967
   * - tt_025C_1v80
     - A1 cycle energy
     - fJ
     - 89.37
     - 92.40
     - 0.967
   * - tt_025C_1v80
     - A2 cycle energy
     - fJ
     - 82.02
     - 85.28
     - 0.962
   * - tt_025C_1v80
     - B1 cycle energy
     - fJ
     - 81.77
     - 84.37
     - 0.969
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 3.66
     - 3.66
     - 1.000
   * - ss_100C_1v60
     - A1 capacitance
     - fF
     - 4.44
     - 5.03
     - 0.883
   * - ss_100C_1v60
     - A2 capacitance
     - fF
     - 4.57
     - 4.53
     - 1.009
   * - ss_100C_1v60
     - B1 capacitance
     - fF
     - 4.64
     - 4.71
     - 0.985
   * - ss_100C_1v60
     - A1 to Y rise delay
     - ps
     - 348.0
     - 359.2
     - 0.969
   * - ss_100C_1v60
     - A1 to Y fall delay
     - ps
     - 152.6
     - 157.4
     - 0.970
   * - ss_100C_1v60
     - A2 to Y rise delay
     - ps
     - 320.8
     - 331.2
     - 0.968
   * - ss_100C_1v60
     - A2 to Y fall delay
     - ps
     - 138.8
     - 142.9
     - 0.971
   * - ss_100C_1v60
     - B1 to Y rise delay
     - ps
     - 144.3
     - 149.6
     - 0.965
   * - ss_100C_1v60
     - B1 to Y fall delay
     - ps
     - 139.4
     - 143.0
     - 0.975
   * - ss_100C_1v60
     - A1 to Y rise slew
     - ps
     - 354.7
     - 368.9
     - 0.962
   * - ss_100C_1v60
     - A1 to Y fall slew
     - ps
     - 139.4
     - 144.1
     - 0.967
   * - ss_100C_1v60
     - A2 to Y rise slew
     - ps
     - 354.7
     - 368.9
     - 0.962
   * - ss_100C_1v60
     - A2 to Y fall slew
     - ps
     - 127.3
     - 133.2
     - 0.956
   * - ss_100C_1v60
     - B1 to Y rise slew
     - ps
     - 172.6
     - 178.8
     - 0.965
   * - ss_100C_1v60
     - B1 to Y fall slew
     - ps
     - 139.3
     - 144.1
     - 0.967
   * - ss_100C_1v60
     - A1 cycle energy
     - fJ
     - 68.42
     - 70.68
     - 0.968
   * - ss_100C_1v60
     - A2 cycle energy
     - fJ
     - 62.81
     - 65.23
     - 0.963
   * - ss_100C_1v60
     - B1 cycle energy
     - fJ
     - 64.20
     - 66.17
     - 0.970
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 10.7
     - 9.88
     - 1.086
   * - ff_n40C_1v95
     - A1 capacitance
     - fF
     - 4.63
     - 5.23
     - 0.885
   * - ff_n40C_1v95
     - A2 capacitance
     - fF
     - 4.76
     - 4.74
     - 1.005
   * - ff_n40C_1v95
     - B1 capacitance
     - fF
     - 4.82
     - 4.89
     - 0.985
   * - ff_n40C_1v95
     - A1 to Y rise delay
     - ps
     - 201.7
     - 208.3
     - 0.968
   * - ff_n40C_1v95
     - A1 to Y fall delay
     - ps
     - 67.9
     - 70.0
     - 0.970
   * - ff_n40C_1v95
     - A2 to Y rise delay
     - ps
     - 186.4
     - 193.0
     - 0.966
   * - ff_n40C_1v95
     - A2 to Y fall delay
     - ps
     - 62.8
     - 64.7
     - 0.972
   * - ff_n40C_1v95
     - B1 to Y rise delay
     - ps
     - 98.2
     - 101.6
     - 0.966
   * - ff_n40C_1v95
     - B1 to Y fall delay
     - ps
     - 64.0
     - 65.5
     - 0.977
   * - ff_n40C_1v95
     - A1 to Y rise slew
     - ps
     - 211.2
     - 220.0
     - 0.960
   * - ff_n40C_1v95
     - A1 to Y fall slew
     - ps
     - 57.0
     - 58.8
     - 0.971
   * - ff_n40C_1v95
     - A2 to Y rise slew
     - ps
     - 211.2
     - 220.0
     - 0.960
   * - ff_n40C_1v95
     - A2 to Y fall slew
     - ps
     - 52.1
     - 54.3
     - 0.960
   * - ff_n40C_1v95
     - B1 to Y rise slew
     - ps
     - 116.3
     - 119.6
     - 0.972
   * - ff_n40C_1v95
     - B1 to Y fall slew
     - ps
     - 57.3
     - 58.9
     - 0.973
   * - ff_n40C_1v95
     - A1 cycle energy
     - fJ
     - 105.07
     - 108.70
     - 0.967
   * - ff_n40C_1v95
     - A2 cycle energy
     - fJ
     - 96.58
     - 100.53
     - 0.961
   * - ff_n40C_1v95
     - B1 cycle energy
     - fJ
     - 96.04
     - 99.07
     - 0.969
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 11.9
     - 11.9
     - 1.000

3.12 opshift_hd__o21ai_4
------------------------

The cell is compared with sky130_fd_sc_hd__o21ai_4 in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 14
     - 13
     - 1.077
   * - tt_025C_1v80
     - A1 capacitance
     - fF
     - 8.88
     - 9.84
     - 0.902
   * - tt_025C_1v80
     - A2 capacitance
     - fF
     - 9.05
     - 9.06
     - 0.999
   * - tt_025C_1v80
     - B1 capacitance
     - fF
     - 9.28
     - 9.53
     - 0.974
   * - tt_025C_1v80
     - A1 to Y rise delay
     - ps
     - 238.0
     - 246.9
     - 0.964
   * - tt_025C_1v80
     - A1 to Y fall delay
     - ps
     - 94.9
     - 98.3
     - 0.966
   * - tt_025C_1v80
     - A2 to Y rise delay
     - ps
     - 220.1
     - 228.0
     - 0.965
   * - tt_025C_1v80
     - A2 to Y fall delay
     - ps
     - 87.1
     - 89.9
     - 0.970
   * - tt_025C_1v80
     - B1 to Y rise delay
     - ps
     - 108.0
     - 112.4
     - 0.961
   * - tt_025C_1v80
     - B1 to Y fall delay
     - ps
     - 89.0
     - 92.0
     - 0.967
   * - tt_025C_1v80
     - A1 to Y rise slew
     - ps
     - 245.1
     - 255.9
     - 0.958
   * - tt_025C_1v80
     - A1 to Y fall slew
     - ps
     - 82.8
     - 86.3
     - 0.960
   * - tt_025C_1v80
     - A2 to Y rise slew
     - ps
     - 245.1
     - 255.9
     - 0.958
   * - tt_025C_1v80
     - A2 to Y fall slew
     - ps
     - 75.7
     - 79.5
     - 0.953
   * - tt_025C_1v80
     - B1 to Y rise slew
     - ps
     - 125.1
     - 130.4
     - 0.959
   * - tt_025C_1v80
     - B1 to Y fall slew
     - ps
     - 82.8
     - 86.3
     - 0.959
   * - tt_025C_1v80
     - A1 cycle energy
     - fJ
     - 173.01
     - 180.07
     - 0.961
   * - tt_025C_1v80
     - A2 cycle energy
     - fJ
     - 158.96
     - 165.76
     - 0.959
   * - tt_025C_1v80
     - B1 cycle energy
     - fJ
     - 159.21
     - 165.89
     - 0.960
   * - tt_025C_1v80
     - Mean leakage
     - pW
     - 7.33
     - 7.32
     - 1.000
   * - ss_100C_1v60
     - A1 capacitance
     - fF
     - 8.66
     - 9.61
     - 0.901
   * - ss_100C_1v60
     - A2 capacitance
     - fF
     - 8.83
     - 8.81
     - 1.002
   * - ss_100C_1v60
     - B1 capacitance
     - fF
     - 9.08
     - 9.33
     - 0.973
   * - ss_100C_1v60
     - A1 to Y rise delay
     - ps
     - 336.5
     - 349.2
     - 0.964
   * - ss_100C_1v60
     - A1 to Y fall delay
     - ps
     - 148.2
     - 153.5
     - 0.965
   * - ss_100C_1v60
     - A2 to Y rise delay
     - ps
     - 310.6
     - 321.6
     - 0.966
   * - ss_100C_1v60
     - A2 to Y fall delay
     - ps
     - 134.8
     - 139.2
     - 0.969
   * - ss_100C_1v60
     - B1 to Y rise delay
     - ps
     - 141.7
     - 147.6
     - 0.960
   * - ss_100C_1v60
     - B1 to Y fall delay
     - ps
     - 136.6
     - 141.4
     - 0.966
   * - ss_100C_1v60
     - A1 to Y rise slew
     - ps
     - 343.8
     - 358.8
     - 0.958
   * - ss_100C_1v60
     - A1 to Y fall slew
     - ps
     - 135.4
     - 141.0
     - 0.960
   * - ss_100C_1v60
     - A2 to Y rise slew
     - ps
     - 343.8
     - 358.8
     - 0.958
   * - ss_100C_1v60
     - A2 to Y fall slew
     - ps
     - 124.0
     - 130.1
     - 0.953
   * - ss_100C_1v60
     - B1 to Y rise slew
     - ps
     - 167.7
     - 175.5
     - 0.956
   * - ss_100C_1v60
     - B1 to Y fall slew
     - ps
     - 135.4
     - 141.0
     - 0.960
   * - ss_100C_1v60
     - A1 cycle energy
     - fJ
     - 132.44
     - 138.02
     - 0.960
   * - ss_100C_1v60
     - A2 cycle energy
     - fJ
     - 121.67
     - 127.03
     - 0.958
   * - ss_100C_1v60
     - B1 cycle energy
     - fJ
     - 125.05
     - 130.18
     - 0.961
   * - ss_100C_1v60
     - Mean leakage
     - pW
     - 20.1
     - 19.3
     - 1.041
   * - ff_n40C_1v95
     - A1 capacitance
     - fF
     - 9.04
     - 10.00
     - 0.904
   * - ff_n40C_1v95
     - A2 capacitance
     - fF
     - 9.21
     - 9.22
     - 0.999
   * - ff_n40C_1v95
     - B1 capacitance
     - fF
     - 9.44
     - 9.69
     - 0.974
   * - ff_n40C_1v95
     - A1 to Y rise delay
     - ps
     - 195.5
     - 202.8
     - 0.964
   * - ff_n40C_1v95
     - A1 to Y fall delay
     - ps
     - 66.1
     - 68.4
     - 0.967
   * - ff_n40C_1v95
     - A2 to Y rise delay
     - ps
     - 181.0
     - 187.5
     - 0.965
   * - ff_n40C_1v95
     - A2 to Y fall delay
     - ps
     - 61.3
     - 63.1
     - 0.971
   * - ff_n40C_1v95
     - B1 to Y rise delay
     - ps
     - 96.3
     - 100.2
     - 0.961
   * - ff_n40C_1v95
     - B1 to Y fall delay
     - ps
     - 62.9
     - 64.8
     - 0.969
   * - ff_n40C_1v95
     - A1 to Y rise slew
     - ps
     - 205.0
     - 214.0
     - 0.958
   * - ff_n40C_1v95
     - A1 to Y fall slew
     - ps
     - 55.6
     - 57.6
     - 0.966
   * - ff_n40C_1v95
     - A2 to Y rise slew
     - ps
     - 205.0
     - 214.0
     - 0.958
   * - ff_n40C_1v95
     - A2 to Y fall slew
     - ps
     - 51.0
     - 53.1
     - 0.960
   * - ff_n40C_1v95
     - B1 to Y rise slew
     - ps
     - 112.8
     - 117.3
     - 0.962
   * - ff_n40C_1v95
     - B1 to Y fall slew
     - ps
     - 56.0
     - 57.7
     - 0.970
   * - ff_n40C_1v95
     - A1 cycle energy
     - fJ
     - 203.60
     - 211.80
     - 0.961
   * - ff_n40C_1v95
     - A2 cycle energy
     - fJ
     - 187.34
     - 195.35
     - 0.959
   * - ff_n40C_1v95
     - B1 cycle energy
     - fJ
     - 186.97
     - 194.75
     - 0.960
   * - ff_n40C_1v95
     - Mean leakage
     - pW
     - 23.8
     - 23.8
     - 1.000

4 Polymorphic cells
===================

The polymorphic cells are compared in their NOR mode, which is the mode of their Liberty. Their input capacitance is not compared, but it sets their comparison load as for the plain cells. Their cycle energy has the fight and bias currents taken out with the other static currents, and those currents are listed apart at the end of this section.

4.1 opshift_hd__nornand2_1
--------------------------

The cell is compared with sky130_fd_sc_hd__nor2_1 in the table below. It is 43 sites wide against 3, so its area is 14.33 times the kit cell's.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 43
     - 3
     - 14.333
   * - tt_025C_1v80
     - A to Y rise delay
     - ps
     - 144.3
     - 225.2
     - 0.641
   * - tt_025C_1v80
     - A to Y fall delay
     - ps
     - 186.9
     - 65.0
     - 2.874
   * - tt_025C_1v80
     - B to Y rise delay
     - ps
     - 143.8
     - 210.8
     - 0.682
   * - tt_025C_1v80
     - B to Y fall delay
     - ps
     - 186.7
     - 61.3
     - 3.048
   * - tt_025C_1v80
     - A cycle energy
     - fJ
     - 52.21
     - 43.00
     - 1.214
   * - tt_025C_1v80
     - B cycle energy
     - fJ
     - 52.16
     - 39.96
     - 1.305
   * - ss_100C_1v60
     - A to Y rise delay
     - ps
     - 205.1
     - 318.2
     - 0.645
   * - ss_100C_1v60
     - A to Y fall delay
     - ps
     - 328.3
     - 90.7
     - 3.620
   * - ss_100C_1v60
     - B to Y rise delay
     - ps
     - 204.3
     - 297.2
     - 0.688
   * - ss_100C_1v60
     - B to Y fall delay
     - ps
     - 327.7
     - 84.8
     - 3.863
   * - ss_100C_1v60
     - A cycle energy
     - fJ
     - 40.54
     - 33.20
     - 1.221
   * - ss_100C_1v60
     - B cycle energy
     - fJ
     - 40.49
     - 30.85
     - 1.313
   * - ff_n40C_1v95
     - A to Y rise delay
     - ps
     - 117.3
     - 185.3
     - 0.633
   * - ff_n40C_1v95
     - A to Y fall delay
     - ps
     - 126.7
     - 49.1
     - 2.579
   * - ff_n40C_1v95
     - B to Y rise delay
     - ps
     - 117.0
     - 173.5
     - 0.674
   * - ff_n40C_1v95
     - B to Y fall delay
     - ps
     - 126.6
     - 46.6
     - 2.718
   * - ff_n40C_1v95
     - A cycle energy
     - fJ
     - 62.09
     - 50.49
     - 1.230
   * - ff_n40C_1v95
     - B cycle energy
     - fJ
     - 62.05
     - 46.99
     - 1.321

4.2 opshift_hd__nornand2_2
--------------------------

The cell is compared with sky130_fd_sc_hd__nor2_2 in the table below. It is 44 sites wide against 5, so its area is 8.80 times the kit cell's.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 44
     - 5
     - 8.800
   * - tt_025C_1v80
     - A to Y rise delay
     - ps
     - 123.1
     - 219.8
     - 0.560
   * - tt_025C_1v80
     - A to Y fall delay
     - ps
     - 215.4
     - 63.6
     - 3.387
   * - tt_025C_1v80
     - B to Y rise delay
     - ps
     - 122.6
     - 199.9
     - 0.613
   * - tt_025C_1v80
     - B to Y fall delay
     - ps
     - 215.2
     - 59.1
     - 3.639
   * - tt_025C_1v80
     - A cycle energy
     - fJ
     - 62.24
     - 83.39
     - 0.746
   * - tt_025C_1v80
     - B cycle energy
     - fJ
     - 62.20
     - 75.73
     - 0.821
   * - ss_100C_1v60
     - A to Y rise delay
     - ps
     - 179.1
     - 309.7
     - 0.578
   * - ss_100C_1v60
     - A to Y fall delay
     - ps
     - 383.5
     - 88.5
     - 4.334
   * - ss_100C_1v60
     - B to Y rise delay
     - ps
     - 178.4
     - 281.3
     - 0.634
   * - ss_100C_1v60
     - B to Y fall delay
     - ps
     - 382.9
     - 81.5
     - 4.696
   * - ss_100C_1v60
     - A cycle energy
     - fJ
     - 48.20
     - 64.51
     - 0.747
   * - ss_100C_1v60
     - B cycle energy
     - fJ
     - 48.16
     - 58.57
     - 0.822
   * - ff_n40C_1v95
     - A to Y rise delay
     - ps
     - 95.3
     - 181.2
     - 0.526
   * - ff_n40C_1v95
     - A to Y fall delay
     - ps
     - 144.3
     - 48.1
     - 3.000
   * - ff_n40C_1v95
     - B to Y rise delay
     - ps
     - 95.0
     - 164.9
     - 0.576
   * - ff_n40C_1v95
     - B to Y fall delay
     - ps
     - 144.2
     - 45.1
     - 3.196
   * - ff_n40C_1v95
     - A cycle energy
     - fJ
     - 73.99
     - 97.97
     - 0.755
   * - ff_n40C_1v95
     - B cycle energy
     - fJ
     - 73.95
     - 89.16
     - 0.829

The static currents of the polymorphic cells are listed below beside the mean leakage current of the kit's nor2. The fight current flows while A = 1 and B = 0 and the bias current in every state. Both come from ``signoff run signoff/nornand.toml`` at the corner's process and temperature and at 1.80 V. The kit's leakage current is its mean leakage power over the supply of the corner.

.. list-table::
   :header-rows: 1
   :widths: 20 16 12 12 22 14

   * - Cell
     - Corner
     - Fight (uA)
     - Bias (uA)
     - Kit cell
     - Kit leakage (pA)
   * - opshift_hd__nornand2_1
     - tt_025C_1v80
     - 83.82
     - 8.97
     - sky130_fd_sc_hd__nor2_1
     - 0.828
   * - opshift_hd__nornand2_1
     - ss_100C_1v60
     - 69.06
     - 7.03
     - sky130_fd_sc_hd__nor2_1
     - 3.4
   * - opshift_hd__nornand2_1
     - ff_n40C_1v95
     - 102.16
     - 11.97
     - sky130_fd_sc_hd__nor2_1
     - 2.46
   * - opshift_hd__nornand2_2
     - tt_025C_1v80
     - 83.82
     - 8.97
     - sky130_fd_sc_hd__nor2_2
     - 1.66
   * - opshift_hd__nornand2_2
     - ss_100C_1v60
     - 69.06
     - 7.03
     - sky130_fd_sc_hd__nor2_2
     - 5.54
   * - opshift_hd__nornand2_2
     - ff_n40C_1v95
     - 102.16
     - 11.97
     - sky130_fd_sc_hd__nor2_2
     - 4.91

5 Self-destroying latch
=======================

The latch is compared in its storing mode, above V_B, which is the mode of its Liberty. Its kit counterpart is simulated by the characteriser's latch decks in one process for each corner, which runs both arcs at the comparison point of section 1, the quiet edges that complete its pin capacitances, one capture search for each D edge and the leakage states. The kit cell holds each leakage state for 1 ms, against 20 ns in ``make lib``, because the nodes between its stacked off devices settle only through leakage. Our latch's leakage is a fight current that settles within a few ns. The latch is left out of the calibration of section 6, which would need the kit cell at every calibration point and its searches over their slews.

5.1 opshift_hd__sdlxtn_1
------------------------

The delays from D are those of the open latch, and those from GATE_N of its opening edge. Setup and hold are those of D against GATE_N rising, which shuts the latch, for each D edge, at a slew of 0.5 ns on GATE_N and 0.5 ns on D, the centre of our constraint tables. The kit cell is searched there as ours was, into the lightest load of our tables (0.5 fF) and with lead-up edges of 0.01 ns. A setup or hold has a ratio only where both figures are positive, and counts as worse than the kit's when ours exceeds it by more than 2% of the kit's magnitude. The leakage is given in nW, because ours holds the static fight current of the polymorphic gates.

Its input capacitance is not compared, but it sets the comparison load as for the other cells, which at tt_025C_1v80 is 17.6 fF for ours and 8.0 fF for the kit's. Over its leakage states our Liberty gives the latch a supply current of 69.9 uA to 124.5 uA at tt_025C_1v80, 35.8 uA to 65.6 uA at ss_100C_1v60 and 113.3 uA to 193.7 uA at ff_n40C_1v95.

The cell is compared with sky130_fd_sc_hd__dlxtn_1 in the table below. It is 148 sites wide against 12, so its area is 12.33 times the kit cell's.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 12 12 10

   * - Corner
     - Figure
     - Unit
     - Ours
     - Kit
     - Ratio
   * - all
     - Width
     - sites
     - 148
     - 12
     - 12.333
   * - tt_025C_1v80
     - D to Q rise delay
     - ps
     - 403.2
     - 384.8
     - 1.048
   * - tt_025C_1v80
     - D to Q fall delay
     - ps
     - 777.8
     - 263.7
     - 2.950
   * - tt_025C_1v80
     - GATE_N to Q rise delay
     - ps
     - 505.0
     - 460.0
     - 1.098
   * - tt_025C_1v80
     - GATE_N to Q fall delay
     - ps
     - 771.6
     - 300.4
     - 2.568
   * - tt_025C_1v80
     - D rise setup
     - ps
     - -152.3
     - 132.8
     - --
   * - tt_025C_1v80
     - D fall setup
     - ps
     - 23.4
     - 253.9
     - 0.092
   * - tt_025C_1v80
     - D rise hold
     - ps
     - 156.2
     - -128.9
     - --
   * - tt_025C_1v80
     - D fall hold
     - ps
     - -19.5
     - -250.0
     - --
   * - tt_025C_1v80
     - Mean leakage
     - nW
     - 191283
     - 0.00903
     - 2.12e7
   * - ss_100C_1v60
     - D to Q rise delay
     - ps
     - 606.2
     - 605.9
     - 1.000
   * - ss_100C_1v60
     - D to Q fall delay
     - ps
     - 1368.6
     - 431.0
     - 3.175
   * - ss_100C_1v60
     - GATE_N to Q rise delay
     - ps
     - 763.1
     - 723.4
     - 1.055
   * - ss_100C_1v60
     - GATE_N to Q fall delay
     - ps
     - 1265.7
     - 497.6
     - 2.544
   * - ss_100C_1v60
     - D rise setup
     - ps
     - -265.6
     - 226.6
     - --
   * - ss_100C_1v60
     - D fall setup
     - ps
     - -199.2
     - 328.1
     - --
   * - ss_100C_1v60
     - D rise hold
     - ps
     - 269.5
     - -222.7
     - --
   * - ss_100C_1v60
     - D fall hold
     - ps
     - 203.1
     - -324.2
     - --
   * - ss_100C_1v60
     - Mean leakage
     - nW
     - 89127
     - 0.0211
     - 4.22e6
   * - ff_n40C_1v95
     - D to Q rise delay
     - ps
     - 316.7
     - 280.1
     - 1.131
   * - ff_n40C_1v95
     - D to Q fall delay
     - ps
     - 526.2
     - 192.5
     - 2.734
   * - ff_n40C_1v95
     - GATE_N to Q rise delay
     - ps
     - 393.3
     - 335.8
     - 1.171
   * - ff_n40C_1v95
     - GATE_N to Q fall delay
     - ps
     - 540.9
     - 215.4
     - 2.511
   * - ff_n40C_1v95
     - D rise setup
     - ps
     - -117.2
     - 89.8
     - --
   * - ff_n40C_1v95
     - D fall setup
     - ps
     - 66.4
     - 218.8
     - 0.304
   * - ff_n40C_1v95
     - D rise hold
     - ps
     - 121.1
     - -85.9
     - --
   * - ff_n40C_1v95
     - D fall hold
     - ps
     - -62.5
     - -214.8
     - --
   * - ff_n40C_1v95
     - Mean leakage
     - nW
     - 325430
     - 0.0253
     - 1.29e7

6 Characteriser calibration
===========================

The characteriser was run on every kit counterpart at tt_025C_1v80 at indices 1, 3, 5 of the kit's own slew and load index, and its delays at those 756 points are compared below with the kit's Liberty tables. A kit timing group without a condition is compared with every side state of ours of the same timing sense. The median error is formed from pins with a single side state only, and for a pin with several the median signed error of each state is given instead. Over every kit cell the median error is 4.87%.

.. list-table::
   :header-rows: 1
   :widths: 26 8 12 12 42

   * - Kit cell
     - Points
     - Median error (%)
     - Worst error (%)
     - Pins with several side states
   * - sky130_fd_sc_hd__a21oi_1
     - 90
     - 5.80
     - 10.99
     - B1 -8.2% (!A1&!A2) to +3.4% (A1&!A2)
   * - sky130_fd_sc_hd__a21oi_2
     - 90
     - 6.89
     - 21.33
     - B1 -10.5% (!A1&!A2) to +0.5% (A1&!A2)
   * - sky130_fd_sc_hd__a21oi_4
     - 90
     - 9.28
     - 19.62
     - B1 -14.5% (!A1&!A2) to -4.9% (A1&!A2)
   * - sky130_fd_sc_hd__nand2_1
     - 36
     - 9.74
     - 23.57
     - --
   * - sky130_fd_sc_hd__nand2_2
     - 36
     - 3.72
     - 10.33
     - --
   * - sky130_fd_sc_hd__nand2_4
     - 36
     - 3.58
     - 17.57
     - --
   * - sky130_fd_sc_hd__nor2_1
     - 36
     - 11.90
     - 24.69
     - --
   * - sky130_fd_sc_hd__nor2_2
     - 36
     - 2.53
     - 10.07
     - --
   * - sky130_fd_sc_hd__nor2_4
     - 36
     - 4.97
     - 47.44
     - --
   * - sky130_fd_sc_hd__o21ai_1
     - 90
     - 10.31
     - 19.26
     - B1 -3.8% (A1&A2) to +3.1% (A1&!A2)
   * - sky130_fd_sc_hd__o21ai_2
     - 90
     - 2.69
     - 22.96
     - B1 -6.4% (A1&A2) to +2.4% (A1&!A2)
   * - sky130_fd_sc_hd__o21ai_4
     - 90
     - 9.26
     - 27.85
     - B1 -15.5% (A1&A2) to -6.2% (A1&!A2)

Every kit timing group and every arc of ours was compared.
