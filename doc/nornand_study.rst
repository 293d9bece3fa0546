.. nornand_study.rst : written by benches/study.tcl (make study)

================================
nornand2 sizing study
================================

The polymorphic gate is sized on its schematic with the kit's models, over tt, ss, ff, sf and fs at -40 C, 25 C and 100 C. Every candidate runs the two specification benches (benches/modes.sp and benches/response.sp) with their own post-processing, all candidates of a corner and temperature in one ngspice run. Every figure below comes from ``make study`` (benches/study.tcl).

1 Acceptance
============

A candidate is accepted when every binding row holds at the nine binding points (tt, ss and ff at each temperature) with margin for mismatch: both switch voltages at least 30 mV inside 1.20 V to 1.50 V, no NOR or NAND error, response and recovery within 100 ns (half the limit), and a positive NAND margin at A = B = 1 (the first inverter's threshold less the level of X, at 1.10 V and 0.90 V). The 30 mV margin is about two mismatch sigmas of the accepted sizing (section 6).

Candidate PM0/1 L 0.30, NM2 W 8.00, NM3 8.00/1.00 (study_16) is accepted. It is the size row of opshift_hd__nornand2_1 in cells/sizes.tcl.

2 Sizing
========

The devices of the accepted sizing are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - PM0
     - 0.42
     - 0.30
     - 1
   * - PM1
     - 0.42
     - 0.30
     - 1
   * - NM0
     - 2.00
     - 0.15
     - 1
   * - NM1
     - 2.00
     - 0.15
     - 1
   * - NM2
     - 8.00
     - 0.15
     - 1
   * - NM3
     - 8.00
     - 1.00
     - 1
   * - PM4
     - 0.84
     - 0.35
     - 1
   * - MP5
     - 0.84
     - 0.15
     - 1
   * - MN5
     - 0.42
     - 0.15
     - 1
   * - MP6
     - 1.00
     - 0.15
     - 1
   * - MN6
     - 0.65
     - 0.15
     - 1

3 Candidates
============

The candidates tried are listed below, with their figures over the nine binding points. Currents are at 1.80 V. The width is an estimate in sites.

.. list-table::
   :header-rows: 1
   :widths: 4 14 9 9 8 8 8 8 8 5 19

   * - 
     - Candidate
     - vb_ab (V)
     - vb_ba (V)
     - t_nand (ns)
     - t_nor (ns)
     - fight (uA)
     - bias (uA)
     - NAND margin (V)
     - Sites
     - Verdict
   * - 16
     - PM0/1 L 0.30, NM2 W 8.00, NM3 8.00/1.00
     - 1.253 to 1.469
     - 1.253 to 1.469
     - 5.0 to 11.7
     - 4.7 to 7.5
     - 34.1 to 71.7
     - 7.18 to 29.70
     - 0.395 to 0.473
     - 64
     - accepted
   * - 15
     - PM0/1 L 0.25, NM2 W 11.00, NM3 8.00/1.00
     - 1.241 to 1.463
     - 1.241 to 1.463
     - 5.0 to 13.0
     - 4.5 to 7.5
     - 39.1 to 80.9
     - 7.18 to 29.70
     - 0.396 to 0.473
     - 68
     - accepted
   * - 17
     - PM0/1 L 0.25, NM2 W 10.00, NM3 10.00/1.25
     - 1.239 to 1.463
     - 1.239 to 1.463
     - 4.9 to 11.4
     - 4.5 to 7.2
     - 39.4 to 81.5
     - 7.49 to 30.33
     - 0.396 to 0.473
     - 84
     - accepted
   * - 21
     - PM0/1 L 0.25, NM2 W 8.00, NM3 32.00/4.00
     - 1.237 to 1.459
     - 1.237 to 1.459
     - 4.3 to 7.6
     - 3.9 to 5.5
     - 40.3 to 82.6
     - 8.40 to 31.36
     - 0.396 to 0.473
     - 492
     - accepted
   * - 14
     - PM0/1 L 0.25, NM2 W 10.00, NM3 8.00/1.00
     - 1.253 to 1.473
     - 1.253 to 1.473
     - 4.9 to 10.8
     - 4.6 to 7.5
     - 39.1 to 80.9
     - 7.18 to 29.70
     - 0.396 to 0.473
     - 67
     - short of margin
   * - 20
     - PM0/1 L 0.25, NM2 W 8.00, NM3 16.00/2.00
     - 1.247 to 1.473
     - 1.247 to 1.473
     - 4.6 to 8.7
     - 4.4 to 6.8
     - 39.9 to 82.3
     - 7.98 to 31.12
     - 0.396 to 0.473
     - 151
     - short of margin
   * - 18
     - PM0/1 L 0.35, NM2 W 10.00, NM3 8.00/2.00
     - 1.227 to 1.453
     - 1.227 to 1.453
     - 5.5 to 10.7
     - 4.4 to 6.9
     - 36.8 to 61.4
     - 6.62 to 26.22
     - 0.396 to 0.473
     - 95
     - short of margin
   * - 19
     - PM0/1 L 0.35, NM2 W 6.00, NM3 16.00/2.00
     - 1.221 to 1.483
     - 1.221 to 1.483
     - 4.6 to 8.3
     - 4.3 to 6.4
     - 38.1 to 66.3
     - 7.98 to 31.12
     - 0.396 to 0.473
     - 149
     - short of margin
   * - 10
     - NM0/1 W 2.00, NM2 W 8.00
     - 1.297 to 1.529
     - 1.297 to 1.529
     - 4.3 to 7.5
     - 5.0 to 8.2
     - 44.3 to 92.9
     - 3.52 to 19.96
     - 0.395 to 0.472
     - 32
     - misses switch
   * - 12
     - NM2 W 4.00, NM3 W 4.00
     - 1.337 to 1.587
     - 1.337 to 1.587
     - 3.5 to 5.7
     - 5.3 to 8.6
     - 44.9 to 95.9
     - 4.23 to 23.13
     - 0.395 to 0.473
     - 29
     - misses switch
   * - 5
     - PM4 L 8.00
     - 1.273 to 1.507
     - 1.273 to 1.507
     - 20.3 to 260.9
     - 5.7 to 9.1
     - 40.7 to 73.4
     - 0.10 to 0.83
     - 0.396 to 0.473
     - 31
     - misses switch, response
   * - 4
     - PM4 L 2.00
     - 1.363 to 1.557
     - 1.363 to 1.557
     - 4.9 to 1041.3
     - 5.8 to 9.0
     - 40.9 to 75.5
     - 0.31 to 3.05
     - 0.396 to 0.473
     - 24
     - misses switch, response
   * - 3
     - PM4 L 1.00
     - 1.419 to 1.593
     - 1.419 to 1.593
     - 3.7 to 544.7
     - 6.3 to 9.1
     - 41.1 to 78.6
     - 0.57 to 6.24
     - 0.396 to 0.473
     - 24
     - misses switch, response
   * - 9
     - NM0/1 W 2.00, NM2 W 4.00
     - 1.403 to 1.621
     - 1.403 to 1.621
     - 3.1 to 4.9
     - 6.1 to 8.9
     - 44.2 to 92.7
     - 3.52 to 19.96
     - 0.395 to 0.472
     - 26
     - misses switch, nor_truth
   * - 8
     - NM0/1 W 3.00, NM2 W 3.00
     - 1.459 to 1.657
     - 1.459 to 1.657
     - 2.6 to 4.5
     - 6.7 to 9.3
     - 44.1 to 92.6
     - 3.52 to 19.96
     - 0.394 to 0.472
     - 26
     - misses switch, nor_truth
   * - 2
     - PM4 L 0.50
     - 1.485 to 1.663
     - 1.485 to 1.663
     - 2.6 to 4.3
     - 6.9 to 9.4
     - 41.9 to 85.0
     - 1.52 to 12.78
     - 0.395 to 0.472
     - 24
     - misses switch, nor_truth
   * - 11
     - NM2 W 4.00, NM3 W 1.00
     - 1.479 to 1.681
     - 1.479 to 1.681
     - 2.4 to 4.0
     - 6.9 to 9.6
     - 43.0 to 89.3
     - 2.49 to 16.70
     - 0.394 to 0.472
     - 24
     - misses switch, nor_truth
   * - 6
     - PM0/1 L 0.25
     - 1.467 to 1.697
     - 1.467 to 1.697
     - 2.0 to 4.3
     - 6.8 to 9.7
     - 35.2 to 70.9
     - 3.52 to 19.96
     - 0.392 to 0.473
     - 24
     - misses switch, nor_truth
   * - 1
     - plan start
     - 1.533 to 1.727
     - 1.533 to 1.727
     - 1.6 to 3.4
     - 7.4 to 10.0
     - 43.3 to 92.1
     - 3.52 to 19.96
     - 0.392 to 0.472
     - 24
     - misses switch, nor_truth
   * - 7
     - PM0/1 L 0.50
     - 1.355 to 1.769
     - 1.355 to 1.769
     - 1.1 to 6.4
     - 5.9 to 10.7
     - 25.9 to 72.1
     - 3.52 to 19.96
     - 0.392 to 0.473
     - 24
     - misses switch, nor_truth
   * - 13
     - NM2 W 2.00, NM3 W 0.42
     - 1.691 to 1.795
     - 1.691 to 1.795
     - 0.5 to 1.6
     - 9.1 to 11.2
     - 18.5 to 84.9
     - 1.26 to 14.19
     - 0.350 to 0.472
     - 21
     - misses switch, nor_truth, response, recovery

4 Binding points
================

The figures of candidate 16 (PM0/1 L 0.30, NM2 W 8.00, NM3 8.00/1.00) at the binding points are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 8 10 10 8 8 10 10 10 10

   * - Corner
     - T (C)
     - vb_ab (V)
     - vb_ba (V)
     - NOR errors
     - NAND errors
     - t_nand (ns)
     - t_nor (ns)
     - fight (uA)
     - bias (uA)
   * - tt
     - -40
     - 1.469
     - 1.469
     - 0
     - 0
     - 5.2
     - 7.3
     - 44.4
     - 13.17
   * - tt
     - 25
     - 1.359
     - 1.359
     - 0
     - 0
     - 6.8
     - 6.2
     - 49.8
     - 17.55
   * - tt
     - 100
     - 1.257
     - 1.257
     - 0
     - 0
     - 8.2
     - 5.0
     - 55.8
     - 22.06
   * - ss
     - -40
     - 1.463
     - 1.463
     - 0
     - 0
     - 6.8
     - 7.5
     - 34.1
     - 7.18
   * - ss
     - 25
     - 1.365
     - 1.365
     - 0
     - 0
     - 10.2
     - 6.4
     - 38.2
     - 11.2
   * - ss
     - 100
     - 1.267
     - 1.267
     - 0
     - 0
     - 11.7
     - 5.3
     - 42.9
     - 15.49
   * - ff
     - -40
     - 1.449
     - 1.449
     - 0
     - 0
     - 5.0
     - 6.9
     - 58.2
     - 20.75
   * - ff
     - 25
     - 1.351
     - 1.351
     - 0
     - 0
     - 6.2
     - 5.8
     - 64.7
     - 25.18
   * - ff
     - 100
     - 1.253
     - 1.253
     - 0
     - 0
     - 7.3
     - 4.7
     - 71.7
     - 29.7

5 Skewed corners
================

The stretch rows hold the same window at sf and fs. The figures of candidate 16 there are listed below, with the distance by which the switch voltage leaves 1.20 V to 1.50 V.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 14 24

   * - Corner
     - T (C)
     - vb_ab (V)
     - vb_ba (V)
     - NOR errors
     - NAND errors
     - Outside window (V)
   * - sf
     - -40
     - failed
     - failed
     - 0
     - 4
     - no switch
   * - sf
     - 25
     - failed
     - failed
     - 0
     - 4
     - no switch
   * - sf
     - 100
     - failed
     - failed
     - 0
     - 4
     - no switch
   * - fs
     - -40
     - 1.663
     - 1.663
     - 2
     - 0
     - 0.163
   * - fs
     - 25
     - 1.561
     - 1.561
     - 0
     - 0
     - 0.061
   * - fs
     - 100
     - 1.456
     - 1.456
     - 0
     - 0
     - 0.000

6 Mismatch
==========

Candidate 16 was run for 100 mismatch samples at tt and 25 C with the kit's mismatch models, seeds 1 to 100. The spread rows need the mean plus and minus three sigma inside the window, and the yield row a mean of at least 0.99 for both_kept.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - Mean
     - Sigma (mV)
     - Mean +- 3 sigma (V)
   * - vb_ab
     - 1.357
     - 16.1
     - 1.309 to 1.405
   * - vb_ba
     - 1.357
     - 16.3
     - 1.308 to 1.406
   * - both_kept
     - 1.00
     - --
     - --

7 Transfer curves
=================

The figure below shows Y against the supply for A = 1, B = 0 and for A = 0, B = 1 at each binding corner, drawn by benches/plot_study.py from the study's modes runs of candidate 16.

.. image:: nornand_transfer.png
