.. nornand_spread.rst : written by benches/spread.tcl (make spread)

The drawn opshift_hd__nornand2_1 and _2 were run for 300 mismatch samples on the netlists extracted from their layouts, where each drawn finger is a device of its own, with ``signoff sim signoff/nornand.toml modes --samples 300``, at tt, ss and ff at 25 C, at ss 100 C, ff -40 C and ss -40 C, the points of the specification's spread rows, and at the points of the highest and the lowest nominal switch voltage over the binding points (ss, 100 C and ff, 25 C, from the same command without samples). The results are listed below. A sample keeps both modes when all four NOR vectors hold at 1.80 V and 1.62 V, all four NAND vectors at 1.10 V and 0.90 V, and its NAND floor is 0.80 V or lower. The NAND floor is the lowest supply down to which every NAND vector holds at every step of the sweep below V_B, and 0.70 V, the end of the sweep, where none fails; the table gives the highest over the samples.

.. list-table::
   :header-rows: 1
   :widths: 11 20 11 9 15 9 15 10

   * - Point
     - Cell
     - Both modes kept
     - vb_ab sigma (mV)
     - vb_ab mean -+ 3 sigma (V)
     - vb_ba sigma (mV)
     - vb_ba mean -+ 3 sigma (V)
     - Highest NAND floor (V)
   * - tt, 25 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 21.3
     - 1.2792 to 1.4071
     - 20.0
     - 1.2834 to 1.4035
     - 0.7
   * - tt, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 18.8
     - 1.2868 to 1.3996
     - 19.5
     - 1.2841 to 1.4012
     - 0.7
   * - ss, 25 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 23.5
     - 1.298 to 1.4393
     - 22.0
     - 1.3029 to 1.4348
     - 0.7
   * - ss, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 21.0
     - 1.3057 to 1.4317
     - 21.8
     - 1.3028 to 1.4333
     - 0.7
   * - ff, 25 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 19.6
     - 1.2497 to 1.3674
     - 18.4
     - 1.2538 to 1.3639
     - 0.7
   * - ff, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 17.0
     - 1.2574 to 1.3597
     - 17.8
     - 1.2547 to 1.3615
     - 0.7
   * - ss, 100 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 22.3
     - 1.3195 to 1.4533
     - 20.8
     - 1.3243 to 1.4492
     - 0.7
   * - ss, 100 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 19.6
     - 1.3278 to 1.4454
     - 20.3
     - 1.3251 to 1.4469
     - 0.7
   * - ff, -40 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 20.1
     - 1.2574 to 1.3778
     - 18.7
     - 1.2617 to 1.3742
     - 0.7
   * - ff, -40 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 17.5
     - 1.2651 to 1.3702
     - 18.3
     - 1.2624 to 1.3719
     - 0.7
   * - ss, -40 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 26.1
     - 1.2903 to 1.4469
     - 24.4
     - 1.2958 to 1.4422
     - 0.776
   * - ss, -40 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 23.7
     - 1.2976 to 1.44
     - 24.6
     - 1.2942 to 1.4415
     - 0.788

At every point mean -+ 3 sigma lies inside 1.20 V to 1.50 V.

The response bench was run for the same number of samples at ss, -40 C with ``signoff sim signoff/nornand.toml response --samples 300 --corner ss --at temp=-40``. Each sample holds a copy of each cell with A = 1, B = 0 and one with the inputs swapped, and is timed from the start of the 10 ns supply drop to 0.90 V to Y rising through 0.45 V. A sample is slow when it takes more than 200 ns or does not switch within the 500 ns hold.

.. list-table::
   :header-rows: 1
   :widths: 22 13 12 22

   * - Cell
     - Inputs
     - Slow samples
     - Greatest measured time (ns)
   * - opshift_hd__nornand2_1
     - A = 1, B = 0
     - 0 of 300
     - 6.7
   * - opshift_hd__nornand2_1
     - A = 0, B = 1
     - 0 of 300
     - 6.9
   * - opshift_hd__nornand2_2
     - A = 1, B = 0
     - 0 of 300
     - 6.9
   * - opshift_hd__nornand2_2
     - A = 0, B = 1
     - 0 of 300
     - 6.7
