.. nornand_spread.rst : written by benches/spread.tcl (make spread)

The size rows of opshift_hd__nornand2_1 and _2 were run for 300 mismatch samples on their schematic with ``signoff sim signoff/nornand.toml modes --schematic --samples 300``, at tt, ss and ff at 25 C, at ss 100 C and ff -40 C, the points of the specification's hot and cold spread rows, and at the points of the highest and the lowest nominal switch voltage over the binding points (ss, -40 C and ff, 100 C, from the same command without samples). The results are listed below. A sample keeps both modes when all four NOR vectors hold at 1.80 V and 1.62 V, all four NAND vectors at 1.10 V and 0.90 V, and its NAND floor is 0.80 V or lower. The NAND floor is the lowest supply down to which every NAND vector holds at every step of the sweep below V_B, and 0.70 V, the end of the sweep, where none fails; the table gives the highest over the samples.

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
     - 25.0
     - 1.3031 to 1.4534
     - 26.1
     - 1.2993 to 1.456
     - 0.7
   * - tt, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 24.9
     - 1.3014 to 1.4509
     - 24.6
     - 1.3019 to 1.4494
     - 0.7
   * - ss, 25 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 26.3
     - 1.3605 to 1.5183
     - 27.6
     - 1.3561 to 1.5215
     - 0.7
   * - ss, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 26.2
     - 1.3586 to 1.5159
     - 25.7
     - 1.3594 to 1.5139
     - 0.7
   * - ff, 25 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 23.9
     - 1.2452 to 1.3884
     - 24.9
     - 1.2417 to 1.3908
     - 0.7
   * - ff, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 23.8
     - 1.2434 to 1.3861
     - 23.6
     - 1.2436 to 1.3849
     - 0.7
   * - ss, 100 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 26.5
     - 1.337 to 1.496
     - 27.7
     - 1.3329 to 1.4989
     - 0.7
   * - ss, 100 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 26.4
     - 1.3353 to 1.4934
     - 26.0
     - 1.3356 to 1.4917
     - 0.7
   * - ff, -40 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 23.6
     - 1.2667 to 1.4086
     - 24.6
     - 1.2636 to 1.4109
     - 0.7
   * - ff, -40 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 23.5
     - 1.2652 to 1.4064
     - 23.2
     - 1.2656 to 1.4051
     - 0.7
   * - ss, -40 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 26.5
     - 1.3915 to 1.5502
     - 27.6
     - 1.3876 to 1.5531
     - 0.7
   * - ss, -40 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 26.3
     - 1.39 to 1.5478
     - 25.8
     - 1.3908 to 1.5455
     - 0.716
   * - ff, 100 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 24.3
     - 1.2363 to 1.3823
     - 25.3
     - 1.2327 to 1.3846
     - 0.7
   * - ff, 100 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 24.2
     - 1.2345 to 1.3796
     - 24.0
     - 1.2346 to 1.3785
     - 0.7

Mean -+ 3 sigma leaves 1.20 V to 1.50 V at ss, 25 C by 22 mV, and at ss, -40 C by 53 mV.
