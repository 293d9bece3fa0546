.. nornand_spread.rst : written by benches/spread.tcl (make spread)

The drawn opshift_hd__nornand2_1 and _2 were run for 300 mismatch samples on the netlists extracted from their layouts, where each drawn finger is a device of its own, with ``signoff sim signoff/nornand.toml modes --samples 300``, at tt, ss and ff at 25 C, at ss 100 C and ff -40 C, the points of the specification's hot and cold spread rows, and at the points of the highest and the lowest nominal switch voltage over the binding points (ss, 100 C and ff, 25 C, from the same command without samples). The results are listed below. A sample keeps both modes when all four NOR vectors hold at 1.80 V and 1.62 V, all four NAND vectors at 1.10 V and 0.90 V, and its NAND floor is 0.80 V or lower. The NAND floor is the lowest supply down to which every NAND vector holds at every step of the sweep below V_B, and 0.70 V, the end of the sweep, where none fails; the table gives the highest over the samples.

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
     - 20.4
     - 1.2841 to 1.4065
     - 20.3
     - 1.2847 to 1.4068
     - 0.7
   * - tt, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 19.3
     - 1.2857 to 1.4015
     - 19.9
     - 1.2845 to 1.4037
     - 0.7
   * - ss, 25 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 22.6
     - 1.3033 to 1.4388
     - 22.5
     - 1.3039 to 1.4389
     - 0.7
   * - ss, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 21.4
     - 1.305 to 1.4332
     - 22.0
     - 1.3035 to 1.4356
     - 0.7
   * - ff, 25 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 18.6
     - 1.2547 to 1.3664
     - 18.5
     - 1.2553 to 1.3665
     - 0.7
   * - ff, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 17.6
     - 1.2561 to 1.362
     - 18.1
     - 1.2552 to 1.3638
     - 0.7
   * - ss, 100 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 21.2
     - 1.3251 to 1.4522
     - 21.2
     - 1.3256 to 1.4526
     - 0.7
   * - ss, 100 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 20.1
     - 1.3267 to 1.4473
     - 20.7
     - 1.3254 to 1.4494
     - 0.7
   * - ff, -40 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 19.2
     - 1.2621 to 1.3773
     - 19.2
     - 1.2626 to 1.3775
     - 0.7
   * - ff, -40 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 18.1
     - 1.2638 to 1.3724
     - 18.6
     - 1.2627 to 1.3744
     - 0.7
   * - ss, -40 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 25.4
     - 1.2952 to 1.4474
     - 25.3
     - 1.2959 to 1.4477
     - 0.786
   * - ss, -40 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 23.9
     - 1.2974 to 1.4409
     - 24.9
     - 1.2949 to 1.4442
     - 0.77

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
     - 6.8
   * - opshift_hd__nornand2_1
     - A = 0, B = 1
     - 0 of 300
     - 10.4
   * - opshift_hd__nornand2_2
     - A = 1, B = 0
     - 0 of 300
     - 6.6
   * - opshift_hd__nornand2_2
     - A = 0, B = 1
     - 0 of 300
     - 7.3
