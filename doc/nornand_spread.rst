.. nornand_spread.rst : written by benches/spread.tcl (make spread)

The size rows of opshift_hd__nornand2_1 and _2 were run for 300 mismatch samples on their schematic with ``signoff sim signoff/nornand.toml modes --schematic --samples 300``, at tt, ss and ff at 25 C and at the points of the highest and the lowest nominal switch voltage over the binding points (ss, 100 C and ff, -40 C, from the same command without samples). The results are listed below. A sample keeps both modes when all four NOR vectors hold at 1.62 V and all four NAND vectors at 1.10 V.

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 10 16 10 16

   * - Point
     - Cell
     - Both modes kept
     - vb_ab sigma (mV)
     - vb_ab mean -+ 3 sigma (V)
     - vb_ba sigma (mV)
     - vb_ba mean -+ 3 sigma (V)
   * - tt, 25 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 34.9
     - 1.2485 to 1.4581
     - 36.0
     - 1.2443 to 1.4603
   * - tt, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 36.0
     - 1.2414 to 1.4572
     - 35.6
     - 1.2418 to 1.4554
   * - ss, 25 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 35.4
     - 1.2868 to 1.4992
     - 36.3
     - 1.2831 to 1.5011
   * - ss, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 36.5
     - 1.2796 to 1.4984
     - 36.0
     - 1.2802 to 1.4964
   * - ff, 25 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 34.3
     - 1.1825 to 1.3884
     - 35.6
     - 1.1772 to 1.391
   * - ff, 25 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 35.3
     - 1.1752 to 1.3872
     - 35.2
     - 1.175 to 1.3862
   * - ss, 100 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 35.9
     - 1.3076 to 1.5229
     - 36.8
     - 1.304 to 1.525
   * - ss, 100 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 36.8
     - 1.3009 to 1.5216
     - 36.5
     - 1.3011 to 1.52
   * - ff, -40 C
     - opshift_hd__nornand2_1
     - 300 of 300
     - 35.7
     - 1.1741 to 1.3885
     - 37.2
     - 1.1684 to 1.3914
   * - ff, -40 C
     - opshift_hd__nornand2_2
     - 300 of 300
     - 36.8
     - 1.1666 to 1.3875
     - 36.4
     - 1.1671 to 1.3857

Mean -+ 3 sigma leaves 1.20 V to 1.50 V at ss, 25 C by 1 mV, and at ff, 25 C by 25 mV, and at ss, 100 C by 25 mV, and at ff, -40 C by 33 mV. The spread rows of the specification are held at tt only.
