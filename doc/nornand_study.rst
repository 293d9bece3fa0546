.. nornand_study.rst : written by benches/study.tcl (make study)

================================
nornand2 sizing study
================================

The polymorphic gate is sized on its schematic with the kit's models, over tt, ss, ff, sf and fs at -40 C, 25 C and 100 C. Each candidate runs the two specification benches (benches/modes.sp and benches/response.sp) with their own post-processing, up to 25 candidates to an ngspice run. The candidates are the first study's accepted sizing, the lead of the architecture's probe, 600 core sizings drawn at random with seed 7 (Tcl's srand), 4 children of each drawn candidate that held the modes rows (seed 8), and 24 closer children of each candidate accepted after that (seed 9). Every figure below comes from ``make study`` (benches/study.tcl) unless a section names another run.

This report comes from a run that read the saved results of earlier runs with the same seeds for the draw, the first children, the mismatch runs made before (option --saved), and ran the rest.

1 Search and acceptance
=======================

The draw covers the space listed below. The buffer keeps MP5 0.84 um, MN5 0.42 um, MP6 1.00 um and MN6 0.65 um, all at 0.15 um. Widths and NM3's length are drawn on a log scale and the other lengths on a linear one, in steps of 10 nm.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Device
     - Width (um)
     - Length (um)
     - Flavour
   * - PM0, PM1
     - 0.42
     - 0.15 to 1.00
     - pfet_01v8_hvt
   * - NM0, NM1
     - 0.42 to 2.00
     - 0.15
     - nfet_01v8
   * - NM2
     - 0.42 to 3.00
     - 0.15
     - nfet_01v8 or nfet_01v8_lvt, even odds
   * - NM3
     - 0.42 to 3.00
     - 0.15 to 2.00
     - nfet_01v8 or nfet_01v8_lvt, even odds
   * - PM4
     - 0.42 to 1.50
     - 0.35 to 1.00
     - pfet_01v8_lvt

A child scales each drawn size of its parent by its own log-normal factor (sigma 0.2 for the first children, 0.1 for the closer ones), keeps its parent's flavours and is held inside the same space. A coarse modes sweep at 10 mV steps at tt -40, ss -40, ff 100 C passes the candidates whose switch voltages lie in the window and whose logic levels hold there. A candidate holds the binding rows when, at each of the nine binding points (tt, ss and ff at each temperature), both switch voltages lie in 1.20 V to 1.50 V, no NOR or NAND error occurs, response and recovery end within 100 ns (half the 200 ns limit, to leave room for the extracted wiring), and the NAND margin at A = B = 1 (the first inverter's threshold less the level of X, at 1.10 V and 0.90 V) is positive. The held candidates are short-listed in order of estimated width, 8 at a time, and each is run as 40 mismatch copies at tt and 25 C. It is accepted when the least distance of its switch voltages from the ends of the window is at least 2 of its own sigmas, the larger of the two switch voltages', and at least 99% of its copies keep both modes. Short-listing stops once the next width exceeds the narrowest accepted width by more than one site. The pick is the narrowest accepted candidate, and among those within one site of it, the one with the lowest sum of its greatest fight current and greatest bias current over the binding points.

The candidates went through the stages below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Stage
     - Draw
     - First children
     - Closer children
   * - candidates
     - 600 and 2 references
     - 228
     - 24
   * - held the coarse sweep (references always run on)
     - 61
     - 119
     - 24
   * - held the modes rows at the binding points
     - 59
     - 116
     - 23
   * - held every binding row
     - 12
     - 24
     - 23
   * - short-listed (own mismatch run), all stages
     - 56
     - --
     - --
   * - accepted, all stages
     - 4
     - --
     - --

2 Sizing
========

Candidate 849 (child 19 of 798) is accepted, with an estimated width of 22 sites (9.79 um). Its devices are listed below, and they are the size row of opshift_hd__nornand2_1 in cells/sizes.tcl.

.. list-table::
   :header-rows: 1
   :widths: 20 30 15 15 15

   * - Device
     - Flavour
     - W (um)
     - L (um)
     - Fingers
   * - PM0
     - pfet_01v8_hvt
     - 0.42
     - 0.24
     - 1
   * - PM1
     - pfet_01v8_hvt
     - 0.42
     - 0.24
     - 1
   * - NM0
     - nfet_01v8
     - 0.58
     - 0.15
     - 1
   * - NM1
     - nfet_01v8
     - 0.58
     - 0.15
     - 1
   * - NM2
     - nfet_01v8_lvt
     - 1.80
     - 0.15
     - 1
   * - NM3
     - nfet_01v8_lvt
     - 0.70
     - 2.00
     - 1
   * - PM4
     - pfet_01v8_lvt
     - 1.50
     - 1.00
     - 1
   * - MP5
     - pfet_01v8_hvt
     - 0.84
     - 0.15
     - 1
   * - MN5
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - MP6
     - pfet_01v8_hvt
     - 1.00
     - 0.15
     - 1
   * - MN6
     - nfet_01v8
     - 0.65
     - 0.15
     - 1

3 Width estimate
================

The estimate (tcl/fingers.tcl) splits each device into fingers no taller than its strip of the row template (0.65 um n, 1.00 um p), places them on the contacted pitch of their own length (0.27 um beside standard-cell devices, 0.28 um beside lvt ones, from the contact spacing of licon.11), and adds the two outer cuts and the diffusion spacing for each run. An lvt NMOS finger below an hvt pull-up is held to 0.45 um, so that its LVTN keeps 0.38 um from the template's HVTP strip (lvtn.9). For nornand2 the narrower of two floorplans counts: one with NM2 and NM3 in a middle column below PM4 and without HVTP, and one that packs every run along its side with lvt fingers below the pull-ups. Pin access and inner wiring are not modelled. The checks below compare the estimate with drawn layouts. The nand2 cells are drawn by their recipes and pass signoff's drc. The test strip (benches/strip.tcl) holds an hvt pull-up, an lvt NMOS group of two fingers and a long lvt device in a column apart, and a 0.45 um lvt finger below an hvt pull-up, and is checked by Magic's DRC in the same run.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 12 10 10 10 14

   * - Layout
     - Model (um)
     - Model (sites)
     - Drawn (um)
     - Drawn (sites)
     - Error
     - Error (sites)
     - DRC
   * - opshift_hd__nand2_1
     - 1.36
     - 3
     - 1.38
     - 3
     - -1%
     - 0
     - signoff drc
   * - opshift_hd__nand2_4
     - 3.88
     - 9
     - 4.14
     - 9
     - -6%
     - 0
     - signoff drc
   * - test strip
     - 5.12
     - 12
     - 5.12
     - 12
     - +0%
     - 0
     - 0 Magic DRC errors

The drawn width of a nand2 cell is its whole width in sites, while the strip's is the extent of its diffusion with half the diffusion spacing at each end. The width that counts for nornand2 is the drawn one of its layout.

4 Held candidates
=================

The candidates that hold every binding row are listed below in order of width, with their figures over the nine binding points. Currents are at 1.80 V. The margin is the least distance of a switch voltage from the ends of the window, and sigma the larger switch-voltage sigma of the candidate's own mismatch run, where it had one.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 5 8 8 6 6 8 8 6 6 10

   * - 
     - Candidate
     - Core devices (W/L um)
     - Sites
     - vb_ab (V)
     - vb_ba (V)
     - t_nand max (ns)
     - t_nor max (ns)
     - fight (uA)
     - bias (uA)
     - Margin (mV)
     - Sigma (mV)
     - Verdict
   * - 2
     - probe lead
     - PM0 0.42/0.32, NM0 0.98/0.15, NM2 1.27/0.15 lvt, NM3 0.59/0.70 lvt, PM4 0.75/0.55
     - 14
     - 1.275 to 1.457
     - 1.275 to 1.457
     - 7.1
     - 7.4
     - 28.9 to 49.9
     - 2.56 to 11.15
     - 43.0
     - 44.6
     - short by 46.2 mV
   * - 759
     - child 1 of 391
     - PM0 0.42/0.62, NM0 0.42/0.15, NM2 1.26/0.15, NM3 0.99/1.22 lvt, PM4 1.03/0.82
     - 16
     - 1.413 to 1.473
     - 1.413 to 1.473
     - 83.6
     - 7.7
     - 13.6 to 28.6
     - 2.16 to 9.52
     - 27.0
     - 48.0
     - short by 69.0 mV
   * - 819
     - child 1 of 596
     - PM0 0.42/0.30, NM0 0.61/0.15, NM2 1.91/0.15 lvt, NM3 0.95/0.69 lvt, PM4 0.55/0.41
     - 16
     - 1.215 to 1.417
     - 1.215 to 1.417
     - 7.5
     - 6.9
     - 30.7 to 56.8
     - 3.89 to 15.10
     - 15.0
     - 35.6
     - short by 56.2 mV
   * - 821
     - child 3 of 596
     - PM0 0.42/0.30, NM0 0.45/0.15, NM2 1.90/0.15 lvt, NM3 0.89/0.78 lvt, PM4 0.68/0.48
     - 17
     - 1.212 to 1.401
     - 1.212 to 1.401
     - 31.5
     - 6.8
     - 30.0 to 55.0
     - 3.28 to 13.43
     - 11.5
     - 37.7
     - short by 63.9 mV
   * - 337
     - drawn
     - PM0 0.42/0.73, NM0 0.52/0.15, NM2 1.19/0.15 lvt, NM3 1.82/0.68, PM4 1.29/0.57
     - 18
     - 1.243 to 1.477
     - 1.243 to 1.477
     - 85.7
     - 7.7
     - 12.2 to 31.5
     - 2.10 to 15.35
     - 23.0
     - 35.2
     - short by 47.3 mV
   * - 712
     - child 2 of 256
     - PM0 0.42/0.54, NM0 1.30/0.15, NM2 2.92/0.15, NM3 0.67/0.72 lvt, PM4 1.22/0.42
     - 18
     - 1.455 to 1.487
     - 1.455 to 1.487
     - 8.0
     - 8.0
     - 21.5 to 41.0
     - 5.34 to 18.95
     - 13.0
     - 33.6
     - short by 54.2 mV
   * - 550
     - drawn
     - PM0 0.42/0.25, NM0 0.50/0.15, NM2 1.60/0.15 lvt, NM3 0.78/1.16 lvt, PM4 0.85/0.50
     - 18
     - 1.361 to 1.483
     - 1.361 to 1.483
     - 5.6
     - 7.4
     - 34.8 to 62.1
     - 3.15 to 11.88
     - 17.0
     - 39.5
     - short by 62.0 mV
   * - 638
     - child 4 of 85
     - PM0 0.42/0.19, NM0 1.09/0.15, NM2 1.10/0.15 lvt, NM3 1.30/1.02 lvt, PM4 0.50/0.58
     - 18
     - 1.321 to 1.493
     - 1.321 to 1.493
     - 6.0
     - 7.6
     - 41.4 to 73.4
     - 2.20 to 10.04
     - 7.0
     - 42.1
     - short by 77.3 mV
   * - 730
     - child 4 of 296
     - PM0 0.42/0.64, NM0 0.42/0.15, NM2 1.52/0.15, NM3 2.50/0.65 lvt, PM4 1.50/0.44
     - 18
     - 1.363 to 1.479
     - 1.363 to 1.479
     - 6.6
     - 7.7
     - 21.6 to 54.9
     - 10.41 to 36.38
     - 21.0
     - 37.3
     - short by 53.7 mV
   * - 430
     - drawn
     - PM0 0.42/0.34, NM0 0.91/0.15, NM2 1.52/0.15 lvt, NM3 1.70/0.54, PM4 0.44/0.61
     - 19
     - 1.249 to 1.492
     - 1.249 to 1.492
     - 26.2
     - 8.0
     - 28.6 to 43.4
     - 0.77 to 7.18
     - 8.5
     - 31.6
     - short by 54.7 mV
   * - 797
     - child 3 of 549
     - PM0 0.42/0.22, NM0 0.42/0.15, NM2 1.61/0.15 lvt, NM3 1.07/1.45 lvt, PM4 1.01/0.88
     - 19
     - 1.254 to 1.413
     - 1.254 to 1.413
     - 6.9
     - 6.7
     - 37.3 to 64.3
     - 2.00 to 8.73
     - 53.7
     - 39.4
     - short by 25.1 mV
   * - 820
     - child 2 of 596
     - PM0 0.42/0.25, NM0 0.75/0.15, NM2 1.73/0.15 lvt, NM3 0.88/0.96 lvt, PM4 0.78/0.56
     - 19
     - 1.252 to 1.421
     - 1.252 to 1.421
     - 6.9
     - 7.0
     - 34.6 to 62.2
     - 2.80 to 11.57
     - 52.1
     - 36.8
     - short by 21.5 mV
   * - 822
     - child 4 of 596
     - PM0 0.42/0.28, NM0 0.79/0.15, NM2 2.54/0.15 lvt, NM3 0.77/0.75 lvt, PM4 0.55/0.38
     - 19
     - 1.229 to 1.415
     - 1.229 to 1.415
     - 7.4
     - 6.9
     - 32.5 to 60.1
     - 4.19 to 14.93
     - 29.0
     - 32.5
     - short by 36.0 mV
   * - 802
     - child 4 of 550
     - PM0 0.42/0.21, NM0 0.58/0.15, NM2 1.73/0.15 lvt, NM3 0.74/1.29 lvt, PM4 0.87/0.56
     - 19
     - 1.366 to 1.471
     - 1.366 to 1.471
     - 5.5
     - 7.4
     - 39.1 to 68.1
     - 2.60 to 10.21
     - 29.0
     - 38.2
     - short by 47.4 mV
   * - 596
     - drawn
     - PM0 0.42/0.26, NM0 0.78/0.15, NM2 2.28/0.15 lvt, NM3 0.95/0.76 lvt, PM4 0.68/0.45
     - 19
     - 1.211 to 1.401
     - 1.211 to 1.401
     - 30.6
     - 6.8
     - 34.2 to 63.7
     - 3.77 to 14.79
     - 11.0
     - 33.0
     - short by 55.0 mV
   * - 485
     - drawn
     - PM0 0.42/0.34, NM0 1.08/0.15, NM2 2.58/0.15 lvt, NM3 0.99/0.78 lvt, PM4 0.95/0.38
     - 19
     - 1.213 to 1.427
     - 1.213 to 1.427
     - 7.8
     - 7.0
     - 34.3 to 57.4
     - 6.39 to 21.10
     - 13.0
     - 33.2
     - short by 53.3 mV
   * - 738
     - child 4 of 310
     - PM0 0.42/0.61, NM0 1.07/0.15, NM2 0.77/0.15 lvt, NM3 0.90/1.57, PM4 0.42/1.00
     - 20
     - 1.277 to 1.473
     - 1.277 to 1.473
     - 8.9
     - 7.5
     - 11.8 to 22.5
     - 0.27 to 3.09
     - 27.0
     - 48.1
     - short by 69.2 mV
   * - 757
     - child 3 of 366
     - PM0 0.42/0.32, NM0 1.66/0.15, NM2 2.13/0.15, NM3 0.61/1.03 lvt, PM4 1.28/0.85
     - 20
     - 1.467 to 1.493
     - 1.467 to 1.493
     - 7.1
     - 8.1
     - 28.4 to 48.0
     - 1.94 to 9.17
     - 7.0
     - 36.8
     - short by 66.7 mV
   * - 767
     - child 1 of 430
     - PM0 0.42/0.34, NM0 1.01/0.15, NM2 1.99/0.15 lvt, NM3 2.36/0.44, PM4 0.61/0.56
     - 20
     - 1.207 to 1.475
     - 1.207 to 1.475
     - 85.6
     - 7.7
     - 29.2 to 47.0
     - 1.36 to 10.79
     - 7.0
     - 27.6
     - short by 48.2 mV
   * - 85
     - drawn
     - PM0 0.42/0.30, NM0 0.89/0.15, NM2 1.00/0.15 lvt, NM3 1.83/0.90 lvt, PM4 0.43/0.54
     - 20
     - 1.203 to 1.411
     - 1.203 to 1.411
     - 7.7
     - 6.8
     - 29.2 to 53.0
     - 2.44 to 11.32
     - 3.0
     - 46.5
     - short by 90.0 mV
   * - 852
     - child 22 of 798
     - PM0 0.42/0.27, NM0 0.51/0.15, NM2 1.74/0.15 lvt, NM3 0.91/1.67 lvt, PM4 1.50/0.94
     - 20
     - 1.243 to 1.365
     - 1.243 to 1.365
     - 82.9
     - 6.3
     - 31.2 to 55.6
     - 1.95 to 9.00
     - 43.0
     - 42.3
     - short by 41.6 mV
   * - 851
     - child 21 of 798
     - PM0 0.42/0.22, NM0 0.55/0.15, NM2 1.77/0.15 lvt, NM3 0.69/1.71 lvt, PM4 1.47/1.00
     - 20
     - 1.301 to 1.421
     - 1.301 to 1.421
     - 7.0
     - 6.9
     - 36.9 to 63.2
     - 1.58 to 7.48
     - 79.4
     - 40.8
     - short by 2.2 mV
   * - 836
     - child 6 of 798
     - PM0 0.42/0.20, NM0 0.52/0.15, NM2 1.65/0.15 lvt, NM3 0.82/1.56 lvt, PM4 1.41/1.00
     - 20
     - 1.317 to 1.421
     - 1.317 to 1.421
     - 6.2
     - 6.9
     - 39.6 to 68.4
     - 1.76 to 8.28
     - 79.0
     - 40.4
     - short by 1.8 mV
   * - 749
     - child 3 of 337
     - PM0 0.42/0.70, NM0 0.44/0.15, NM2 1.02/0.15 lvt, NM3 2.21/0.87, PM4 1.17/0.58
     - 21
     - 1.271 to 1.497
     - 1.271 to 1.497
     - 7.5
     - 7.7
     - 12.5 to 31.1
     - 2.13 to 14.27
     - 3.0
     - 36.6
     - short by 70.3 mV
   * - 679
     - child 1 of 181
     - PM0 0.42/0.84, NM0 0.61/0.15, NM2 0.81/0.15, NM3 2.31/0.96 lvt, PM4 1.47/0.70
     - 21
     - 1.361 to 1.483
     - 1.361 to 1.483
     - 91.7
     - 7.9
     - 13.7 to 34.2
     - 4.75 to 20.23
     - 17.0
     - 70.0
     - short by 122.9 mV
   * - 832
     - child 2 of 798
     - PM0 0.42/0.26, NM0 0.50/0.15, NM2 1.76/0.15 lvt, NM3 0.75/1.81 lvt, PM4 1.47/0.99
     - 21
     - 1.261 to 1.387
     - 1.261 to 1.387
     - 64.8
     - 6.5
     - 32.0 to 56.1
     - 1.63 to 7.63
     - 61.3
     - 42.2
     - short by 23.1 mV
   * - 848
     - child 18 of 798
     - PM0 0.42/0.25, NM0 0.56/0.15, NM2 1.72/0.15 lvt, NM3 0.96/1.86 lvt, PM4 1.50/1.00
     - 21
     - 1.249 to 1.373
     - 1.249 to 1.373
     - 7.6
     - 6.3
     - 33.6 to 58.8
     - 1.85 to 8.43
     - 49.0
     - 41.3
     - short by 33.5 mV
   * - 549
     - drawn
     - PM0 0.42/0.24, NM0 0.48/0.15, NM2 1.72/0.15 lvt, NM3 0.97/1.71 lvt, PM4 1.19/0.99
     - 21
     - 1.241 to 1.381
     - 1.241 to 1.381
     - 7.3
     - 6.4
     - 35.0 to 59.7
     - 1.76 to 7.89
     - 41.0
     - 40.2
     - short by 39.4 mV
   * - 854
     - child 24 of 798
     - PM0 0.42/0.23, NM0 0.55/0.15, NM2 1.68/0.15 lvt, NM3 0.70/1.79 lvt, PM4 1.35/0.89
     - 21
     - 1.313 to 1.445
     - 1.313 to 1.445
     - 6.5
     - 6.9
     - 35.9 to 61.2
     - 1.67 to 7.62
     - 55.0
     - 41.7
     - short by 28.5 mV
   * - 844
     - child 14 of 798
     - PM0 0.42/0.23, NM0 0.62/0.15, NM2 1.75/0.15 lvt, NM3 0.78/1.76 lvt, PM4 1.40/0.95
     - 21
     - 1.284 to 1.401
     - 1.284 to 1.401
     - 6.9
     - 6.7
     - 36.0 to 61.7
     - 1.71 to 7.90
     - 83.8
     - 40.4
     - accepted
   * - 798
     - child 4 of 549
     - PM0 0.42/0.22, NM0 0.52/0.15, NM2 1.75/0.15 lvt, NM3 0.77/1.95 lvt, PM4 1.36/1.00
     - 21
     - 1.301 to 1.413
     - 1.301 to 1.413
     - 6.6
     - 6.7
     - 36.9 to 62.8
     - 1.56 to 7.18
     - 86.9
     - 40.6
     - accepted
   * - 853
     - child 23 of 798
     - PM0 0.42/0.22, NM0 0.61/0.15, NM2 1.90/0.15 lvt, NM3 0.75/1.81 lvt, PM4 1.27/0.99
     - 21
     - 1.275 to 1.385
     - 1.275 to 1.385
     - 22.1
     - 6.7
     - 37.0 to 63.0
     - 1.55 to 7.14
     - 74.9
     - 38.6
     - short by 2.3 mV
   * - 831
     - child 1 of 798
     - PM0 0.42/0.22, NM0 0.53/0.15, NM2 1.38/0.15 lvt, NM3 0.80/1.77 lvt, PM4 1.17/0.92
     - 21
     - 1.341 to 1.473
     - 1.341 to 1.473
     - 6.0
     - 7.2
     - 37.0 to 62.9
     - 1.67 to 7.48
     - 27.0
     - 44.0
     - short by 61.0 mV
   * - 835
     - child 5 of 798
     - PM0 0.42/0.22, NM0 0.56/0.15, NM2 1.62/0.15 lvt, NM3 0.89/1.79 lvt, PM4 1.13/0.86
     - 21
     - 1.305 to 1.421
     - 1.305 to 1.421
     - 6.4
     - 6.8
     - 37.2 to 63.7
     - 1.85 to 8.00
     - 79.0
     - 40.3
     - short by 1.6 mV
   * - 840
     - child 10 of 798
     - PM0 0.42/0.21, NM0 0.63/0.15, NM2 1.55/0.15 lvt, NM3 0.73/1.74 lvt, PM4 1.33/0.95
     - 21
     - 1.331 to 1.457
     - 1.331 to 1.457
     - 6.2
     - 7.0
     - 38.2 to 65.4
     - 1.63 to 7.52
     - 43.0
     - 42.0
     - short by 41.1 mV
   * - 846
     - child 16 of 798
     - PM0 0.42/0.27, NM0 0.55/0.15, NM2 1.80/0.15 lvt, NM3 0.74/2.00 lvt, PM4 1.47/0.89
     - 22
     - 1.269 to 1.403
     - 1.269 to 1.403
     - 30.8
     - 6.5
     - 30.9 to 54.4
     - 1.70 to 7.71
     - 69.0
     - 42.3
     - short by 15.7 mV
   * - 845
     - child 15 of 798
     - PM0 0.42/0.25, NM0 0.54/0.15, NM2 1.87/0.15 lvt, NM3 0.72/2.00 lvt, PM4 1.50/1.00
     - 22
     - 1.269 to 1.393
     - 1.269 to 1.393
     - 49.1
     - 6.5
     - 33.3 to 57.5
     - 1.53 to 7.16
     - 68.6
     - 41.2
     - short by 13.7 mV
   * - 841
     - child 11 of 798
     - PM0 0.42/0.25, NM0 0.55/0.15, NM2 1.71/0.15 lvt, NM3 0.77/2.00 lvt, PM4 1.50/1.00
     - 22
     - 1.273 to 1.408
     - 1.273 to 1.408
     - 7.3
     - 6.5
     - 33.3 to 57.7
     - 1.59 to 7.41
     - 73.0
     - 42.3
     - short by 11.7 mV
   * - 838
     - child 8 of 798
     - PM0 0.42/0.24, NM0 0.49/0.15, NM2 1.58/0.15 lvt, NM3 0.78/2.00 lvt, PM4 1.24/1.00
     - 22
     - 1.293 to 1.425
     - 1.293 to 1.425
     - 6.8
     - 6.7
     - 34.7 to 58.5
     - 1.51 to 6.84
     - 75.0
     - 42.5
     - short by 10.0 mV
   * - 849
     - child 19 of 798
     - PM0 0.42/0.24, NM0 0.58/0.15, NM2 1.80/0.15 lvt, NM3 0.70/2.00 lvt, PM4 1.50/1.00
     - 22
     - 1.283 to 1.415
     - 1.283 to 1.415
     - 7.1
     - 6.7
     - 34.8 to 58.9
     - 1.50 to 7.06
     - 83.0
     - 41.4
     - accepted, picked
   * - 842
     - child 12 of 798
     - PM0 0.42/0.24, NM0 0.44/0.15, NM2 1.77/0.15 lvt, NM3 0.71/1.94 lvt, PM4 1.40/0.92
     - 22
     - 1.297 to 1.435
     - 1.297 to 1.435
     - 6.8
     - 6.8
     - 34.8 to 59.0
     - 1.60 to 7.36
     - 65.0
     - 42.0
     - short by 18.9 mV
   * - 834
     - child 4 of 798
     - PM0 0.42/0.25, NM0 0.49/0.15, NM2 1.37/0.15 lvt, NM3 0.93/2.00 lvt, PM4 1.38/0.92
     - 22
     - 1.307 to 1.461
     - 1.307 to 1.461
     - 6.5
     - 7.0
     - 33.5 to 58.3
     - 1.84 to 8.14
     - 39.0
     - 45.5
     - short by 52.0 mV
   * - 847
     - child 17 of 798
     - PM0 0.42/0.24, NM0 0.53/0.15, NM2 1.79/0.15 lvt, NM3 0.78/2.00 lvt, PM4 1.50/1.00
     - 22
     - 1.281 to 1.403
     - 1.281 to 1.403
     - 7.1
     - 6.5
     - 34.9 to 59.2
     - 1.61 to 7.45
     - 81.2
     - 41.3
     - short by 1.4 mV
   * - 843
     - child 13 of 798
     - PM0 0.42/0.23, NM0 0.59/0.15, NM2 1.63/0.15 lvt, NM3 0.76/2.00 lvt, PM4 1.40/0.99
     - 22
     - 1.301 to 1.435
     - 1.301 to 1.435
     - 6.7
     - 6.8
     - 35.8 to 60.8
     - 1.55 to 7.18
     - 65.4
     - 42.0
     - short by 18.6 mV
   * - 833
     - child 3 of 798
     - PM0 0.42/0.23, NM0 0.46/0.15, NM2 1.62/0.15 lvt, NM3 0.71/2.00 lvt, PM4 1.38/0.83
     - 22
     - 1.337 to 1.494
     - 1.337 to 1.494
     - 6.1
     - 7.4
     - 35.9 to 61.0
     - 1.72 to 7.67
     - 6.1
     - 44.0
     - short by 81.9 mV
   * - 43
     - drawn
     - PM0 0.42/0.24, NM0 1.76/0.15, NM2 1.12/0.15 lvt, NM3 0.97/1.41 lvt, PM4 1.21/0.94
     - 22
     - 1.309 to 1.465
     - 1.309 to 1.465
     - 6.7
     - 7.4
     - 35.3 to 61.0
     - 1.95 to 8.89
     - 35.0
     - 46.5
     - short by 57.9 mV
   * - 850
     - child 20 of 798
     - PM0 0.42/0.21, NM0 0.47/0.15, NM2 1.55/0.15 lvt, NM3 0.78/2.00 lvt, PM4 1.37/1.00
     - 22
     - 1.334 to 1.465
     - 1.334 to 1.465
     - 6.1
     - 7.1
     - 38.0 to 64.7
     - 1.56 to 7.16
     - 35.0
     - 43.0
     - short by 50.9 mV
   * - 837
     - child 7 of 798
     - PM0 0.42/0.20, NM0 0.59/0.15, NM2 2.31/0.15 lvt, NM3 0.84/1.84 lvt, PM4 1.31/0.89
     - 22
     - 1.273 to 1.371
     - 1.273 to 1.371
     - 85.5
     - 6.6
     - 39.7 to 68.7
     - 1.81 to 8.09
     - 72.6
     - 35.4
     - accepted
   * - 619
     - child 1 of 43
     - PM0 0.42/0.19, NM0 1.47/0.15, NM2 1.32/0.15 lvt, NM3 0.91/1.30 lvt, PM4 1.13/0.73
     - 22
     - 1.367 to 1.489
     - 1.367 to 1.489
     - 5.5
     - 7.6
     - 41.7 to 73.7
     - 2.41 to 10.32
     - 11.0
     - 42.1
     - short by 73.2 mV
   * - 783
     - child 1 of 485
     - PM0 0.42/0.30, NM0 0.97/0.15, NM2 2.61/0.15 lvt, NM3 1.32/0.78 lvt, PM4 0.82/0.35
     - 22
     - 1.215 to 1.423
     - 1.215 to 1.423
     - 7.6
     - 6.9
     - 34.7 to 66.4
     - 7.88 to 24.59
     - 14.9
     - 30.2
     - short by 45.4 mV
   * - 622
     - child 4 of 43
     - PM0 0.42/0.20, NM0 1.64/0.15, NM2 1.36/0.15 lvt, NM3 0.87/1.46 lvt, PM4 1.08/0.81
     - 23
     - 1.335 to 1.463
     - 1.335 to 1.463
     - 6.0
     - 7.4
     - 40.0 to 69.6
     - 2.02 to 8.77
     - 37.0
     - 41.6
     - short by 46.1 mV
   * - 22
     - drawn
     - PM0 0.42/0.70, NM0 0.52/0.15, NM2 1.12/0.15 lvt, NM3 1.91/1.74, PM4 0.62/0.64
     - 25
     - 1.217 to 1.453
     - 1.217 to 1.453
     - 8.7
     - 6.5
     - 11.4 to 23.9
     - 0.95 to 6.99
     - 17.0
     - 39.1
     - short by 61.1 mV
   * - 694
     - child 4 of 194
     - PM0 0.42/0.26, NM0 0.82/0.15, NM2 1.98/0.15 lvt, NM3 2.54/0.94, PM4 1.11/0.88
     - 25
     - 1.253 to 1.453
     - 1.253 to 1.453
     - 7.0
     - 7.3
     - 31.7 to 58.3
     - 1.23 to 9.43
     - 47.0
     - 26.4
     - short by 5.7 mV
   * - 807
     - child 1 of 552
     - PM0 0.42/0.48, NM0 0.76/0.15, NM2 2.62/0.15, NM3 2.77/0.76 lvt, PM4 1.19/0.45
     - 25
     - 1.273 to 1.477
     - 1.273 to 1.477
     - 9.0
     - 7.5
     - 33.7 to 55.3
     - 8.83 to 30.40
     - 23.0
     - 29.0
     - short by 35.0 mV
   * - 608
     - child 2 of 22
     - PM0 0.42/0.71, NM0 0.53/0.15, NM2 0.82/0.15 lvt, NM3 2.26/1.60, PM4 0.63/0.80
     - 27
     - 1.227 to 1.471
     - 1.227 to 1.471
     - 8.7
     - 6.5
     - 11.1 to 22.8
     - 0.81 to 6.14
     - 27.2
     - 44.0
     - short by 60.9 mV
   * - 620
     - child 2 of 43
     - PM0 0.42/0.26, NM0 1.73/0.15, NM2 1.36/0.15 lvt, NM3 1.32/1.62 lvt, PM4 1.50/0.95
     - 28
     - 1.233 to 1.380
     - 1.233 to 1.380
     - 9.1
     - 6.4
     - 32.9 to 59.7
     - 2.40 to 10.83
     - 32.9
     - 44.0
     - short by 55.2 mV
   * - 194
     - drawn
     - PM0 0.42/0.27, NM0 0.80/0.15, NM2 1.72/0.15 lvt, NM3 2.91/1.20, PM4 1.12/0.91
     - 29
     - 1.267 to 1.469
     - 1.267 to 1.469
     - 6.7
     - 7.0
     - 30.5 to 56.1
     - 1.19 to 9.15
     - 31.0
     - --
     - not short-listed
   * - 691
     - child 1 of 194
     - PM0 0.42/0.29, NM0 0.89/0.15, NM2 1.92/0.15 lvt, NM3 3.00/1.51, PM4 0.73/0.88
     - 33
     - 1.213 to 1.435
     - 1.213 to 1.435
     - 7.5
     - 6.5
     - 28.4 to 50.2
     - 0.91 to 6.78
     - 13.0
     - --
     - not short-listed
   * - 1
     - first study
     - PM0 0.42/0.30, NM0 2.00/0.15, NM2 8.00/0.15, NM3 8.00/1.00, PM4 0.84/0.35
     - 61
     - 1.253 to 1.469
     - 1.253 to 1.469
     - 11.7
     - 7.5
     - 34.1 to 71.7
     - 7.18 to 29.70
     - 31.4
     - --
     - not short-listed

5 Front
=======

The held candidates that no other held candidate matches or betters in width, greatest fight current, greatest bias current and slowest mode change are listed below. The figure after them, drawn by benches/plot_study.py from this run, shows every held candidate with the front in red.

.. list-table::
   :header-rows: 1
   :widths: 10 20 15 15 15 20

   * - 
     - Candidate
     - Sites
     - Fight max (uA)
     - Bias max (uA)
     - Slowest change (ns)
   * - 2
     - probe lead
     - 14
     - 49.9
     - 11.15
     - 7.4
   * - 759
     - child 1 of 391
     - 16
     - 28.6
     - 9.52
     - 83.6
   * - 638
     - child 4 of 85
     - 18
     - 73.4
     - 10.04
     - 7.6
   * - 712
     - child 2 of 256
     - 18
     - 41.0
     - 18.95
     - 8.0
   * - 430
     - drawn
     - 19
     - 43.4
     - 7.18
     - 26.2
   * - 797
     - child 3 of 549
     - 19
     - 64.3
     - 8.73
     - 6.9
   * - 820
     - child 2 of 596
     - 19
     - 62.2
     - 11.57
     - 7.0
   * - 822
     - child 4 of 596
     - 19
     - 60.1
     - 14.93
     - 7.4
   * - 738
     - child 4 of 310
     - 20
     - 22.5
     - 3.09
     - 8.9
   * - 757
     - child 3 of 366
     - 20
     - 48.0
     - 9.17
     - 8.1
   * - 836
     - child 6 of 798
     - 20
     - 68.4
     - 8.28
     - 6.9
   * - 851
     - child 21 of 798
     - 20
     - 63.2
     - 7.48
     - 7.0
   * - 549
     - drawn
     - 21
     - 59.7
     - 7.89
     - 7.3
   * - 749
     - child 3 of 337
     - 21
     - 31.1
     - 14.27
     - 7.7
   * - 798
     - child 4 of 549
     - 21
     - 62.8
     - 7.18
     - 6.7
   * - 844
     - child 14 of 798
     - 21
     - 61.7
     - 7.90
     - 6.9
   * - 848
     - child 18 of 798
     - 21
     - 58.8
     - 8.43
     - 7.6
   * - 854
     - child 24 of 798
     - 21
     - 61.2
     - 7.62
     - 6.9
   * - 834
     - child 4 of 798
     - 22
     - 58.3
     - 8.14
     - 7.0
   * - 838
     - child 8 of 798
     - 22
     - 58.5
     - 6.84
     - 6.8
   * - 841
     - child 11 of 798
     - 22
     - 57.7
     - 7.41
     - 7.3
   * - 22
     - drawn
     - 25
     - 23.9
     - 6.99
     - 8.7
   * - 608
     - child 2 of 22
     - 27
     - 22.8
     - 6.14
     - 8.7
   * - 194
     - drawn
     - 29
     - 56.1
     - 9.15
     - 7.0
   * - 691
     - child 1 of 194
     - 33
     - 50.2
     - 6.78
     - 7.5

.. image:: nornand_front.png

6 Binding points
================

The figures of candidate 849 at the binding points are listed below, with the fight and bias currents of the first study's sizing (candidate 1) at the same point in brackets.

.. list-table::
   :header-rows: 1
   :widths: 6 6 9 9 7 7 9 9 9 14 14

   * - Corner
     - T (C)
     - vb_ab (V)
     - vb_ba (V)
     - NOR errors
     - NAND errors
     - t_nand (ns)
     - t_nor (ns)
     - NAND margin (V)
     - Fight, first study (uA)
     - Bias, first study (uA)
   * - tt
     - -40
     - 1.349
     - 1.349
     - 0
     - 0
     - 6.7
     - 6.0
     - 0.396
     - 42.3 (44.4)
     - 2.86 (13.17)
   * - tt
     - 25
     - 1.353
     - 1.353
     - 0
     - 0
     - 6.1
     - 5.9
     - 0.429
     - 44.4 (49.8)
     - 4.03 (17.55)
   * - tt
     - 100
     - 1.381
     - 1.381
     - 0
     - 0
     - 5.6
     - 6.1
     - 0.464
     - 46.8 (55.8)
     - 5.21 (22.06)
   * - ss
     - -40
     - 1.395
     - 1.395
     - 0
     - 0
     - 7.1
     - 6.7
     - 0.405
     - 34.8 (34.1)
     - 1.50 (7.18)
   * - ss
     - 25
     - 1.393
     - 1.393
     - 0
     - 0
     - 6.0
     - 6.5
     - 0.436
     - 35.0 (38.2)
     - 2.54 (11.20)
   * - ss
     - 100
     - 1.415
     - 1.415
     - 0
     - 0
     - 5.5
     - 6.6
     - 0.470
     - 35.8 (42.9)
     - 3.66 (15.49)
   * - ff
     - -40
     - 1.283
     - 1.283
     - 0
     - 0
     - 7.1
     - 5.2
     - 0.404
     - 51.5 (58.2)
     - 4.71 (20.75)
   * - ff
     - 25
     - 1.285
     - 1.285
     - 0
     - 0
     - 6.7
     - 5.1
     - 0.437
     - 55.1 (64.7)
     - 5.89 (25.18)
   * - ff
     - 100
     - 1.311
     - 1.311
     - 0
     - 0
     - 6.2
     - 5.2
     - 0.473
     - 58.9 (71.7)
     - 7.06 (29.70)

7 Skewed corners
================

The stretch rows hold the same window at sf and fs. The switch voltages of candidate 849 and of the front there are listed below, each point with its count of NOR errors (at 1.80 V and 1.62 V) and NAND errors (at 1.10 V and 0.90 V). A switch voltage shown as failed means that Y never crosses half the supply between 1.80 V and 0.80 V. With NAND errors the gate then stays a NOR throughout, and with NOR errors it is a NAND even at the nominal supply.

.. list-table::
   :header-rows: 1
   :widths: 10 10 26 26 26

   * - 
     - Corner
     - -40 C vb_ab / vb_ba (V), errors
     - 25 C
     - 100 C
   * - 2
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 2
     - fs
     - 1.783 / 1.783 (2 NOR, 0 NAND)
     - 1.757 / 1.757 (2 NOR, 0 NAND)
     - 1.745 / 1.745 (2 NOR, 0 NAND)
   * - 22
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 22
     - fs
     - 1.759 / 1.759 (2 NOR, 0 NAND)
     - 1.699 / 1.699 (2 NOR, 0 NAND)
     - 1.649 / 1.649 (2 NOR, 0 NAND)
   * - 194
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 194
     - fs
     - 1.735 / 1.735 (2 NOR, 0 NAND)
     - 1.675 / 1.675 (2 NOR, 0 NAND)
     - 1.621 / 1.621 (2 NOR, 0 NAND)
   * - 430
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 430
     - fs
     - 1.749 / 1.749 (2 NOR, 0 NAND)
     - 1.675 / 1.675 (2 NOR, 0 NAND)
     - 1.607 / 1.607 (0 NOR, 0 NAND)
   * - 549
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 549
     - fs
     - 1.725 / 1.725 (2 NOR, 0 NAND)
     - 1.703 / 1.703 (2 NOR, 0 NAND)
     - 1.697 / 1.697 (2 NOR, 0 NAND)
   * - 608
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 608
     - fs
     - 1.771 / 1.771 (2 NOR, 0 NAND)
     - 1.711 / 1.711 (2 NOR, 0 NAND)
     - 1.661 / 1.661 (2 NOR, 0 NAND)
   * - 638
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 638
     - fs
     - failed / failed (4 NOR, 0 NAND)
     - 1.767 / 1.767 (2 NOR, 0 NAND)
     - 1.727 / 1.727 (2 NOR, 0 NAND)
   * - 691
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 691
     - fs
     - 1.693 / 1.693 (2 NOR, 0 NAND)
     - 1.625 / 1.625 (2 NOR, 0 NAND)
     - 1.559 / 1.559 (0 NOR, 0 NAND)
   * - 712
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 712
     - fs
     - failed / failed (4 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
   * - 738
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 738
     - fs
     - failed / failed (4 NOR, 0 NAND)
     - 1.789 / 1.789 (2 NOR, 0 NAND)
     - 1.751 / 1.751 (2 NOR, 0 NAND)
   * - 749
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 749
     - fs
     - 1.789 / 1.789 (2 NOR, 0 NAND)
     - 1.737 / 1.737 (2 NOR, 0 NAND)
     - 1.697 / 1.697 (2 NOR, 0 NAND)
   * - 757
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 757
     - fs
     - failed / failed (4 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
   * - 759
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 759
     - fs
     - failed / failed (4 NOR, 0 NAND)
     - 1.775 / 1.775 (2 NOR, 0 NAND)
     - 1.762 / 1.762 (2 NOR, 0 NAND)
   * - 797
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 797
     - fs
     - 1.741 / 1.741 (2 NOR, 0 NAND)
     - 1.71 / 1.71 (2 NOR, 0 NAND)
     - 1.691 / 1.691 (2 NOR, 0 NAND)
   * - 798
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 798
     - fs
     - 1.791 / 1.791 (2 NOR, 0 NAND)
     - 1.793 / 1.793 (2 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
   * - 820
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 820
     - fs
     - 1.735 / 1.735 (2 NOR, 0 NAND)
     - 1.699 / 1.699 (2 NOR, 0 NAND)
     - 1.671 / 1.671 (2 NOR, 0 NAND)
   * - 822
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 822
     - fs
     - 1.713 / 1.713 (2 NOR, 0 NAND)
     - 1.663 / 1.663 (2 NOR, 0 NAND)
     - 1.617 / 1.617 (0 NOR, 0 NAND)
   * - 834
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 834
     - fs
     - failed / failed (4 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
   * - 836
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 836
     - fs
     - 1.799 / 1.799 (2 NOR, 0 NAND)
     - 1.793 / 1.793 (2 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
   * - 838
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 838
     - fs
     - 1.793 / 1.793 (2 NOR, 0 NAND)
     - 1.795 / 1.795 (2 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
   * - 841
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 841
     - fs
     - 1.783 / 1.783 (2 NOR, 0 NAND)
     - 1.791 / 1.791 (2 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
   * - 844
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 844
     - fs
     - 1.773 / 1.773 (2 NOR, 0 NAND)
     - 1.771 / 1.771 (2 NOR, 0 NAND)
     - 1.79 / 1.79 (2 NOR, 0 NAND)
   * - 848
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 848
     - fs
     - 1.741 / 1.741 (2 NOR, 0 NAND)
     - 1.735 / 1.735 (2 NOR, 0 NAND)
     - 1.747 / 1.747 (2 NOR, 0 NAND)
   * - 849
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 849
     - fs
     - 1.789 / 1.789 (2 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
   * - 851
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 851
     - fs
     - 1.795 / 1.795 (2 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
   * - 854
     - sf
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
     - failed / failed (0 NOR, 4 NAND)
   * - 854
     - fs
     - failed / failed (4 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)
     - failed / failed (4 NOR, 0 NAND)

8 Mismatch
==========

Each short-listed candidate was run as 40 copies in one deck at tt_mm and 25 C with seed 7, the kit drawing the mismatch of every instance apart. Its figures are listed below. Section 9 gives the sigma of the committed sizing over 300 seeds at tt and 25 C, one ngspice run each, which is a second simulation of the figure that this section measures with copies in one deck.

.. list-table::
   :header-rows: 1
   :widths: 6 12 12 12 12 10 12 20

   * - 
     - vb_ab mean (V)
     - vb_ab sigma (mV)
     - vb_ba mean (V)
     - vb_ba sigma (mV)
     - both_kept
     - Margin (mV)
     - Verdict
   * - 2
     - 1.372
     - 40.8
     - 1.373
     - 44.6
     - 1.00
     - 43.0
     - short by 46.2 mV
   * - 22
     - 1.350
     - 39.1
     - 1.354
     - 37.0
     - 1.00
     - 17.0
     - short by 61.1 mV
   * - 43
     - 1.400
     - 42.1
     - 1.401
     - 46.5
     - 1.00
     - 35.0
     - short by 57.9 mV
   * - 85
     - 1.315
     - 42.4
     - 1.315
     - 46.5
     - 1.00
     - 3.0
     - short by 90.0 mV
   * - 337
     - 1.380
     - 35.2
     - 1.383
     - 33.5
     - 1.00
     - 23.0
     - short by 47.3 mV
   * - 430
     - 1.376
     - 31.6
     - 1.379
     - 28.2
     - 1.00
     - 8.5
     - short by 54.7 mV
   * - 485
     - 1.327
     - 30.0
     - 1.327
     - 33.2
     - 1.00
     - 13.0
     - short by 53.3 mV
   * - 549
     - 1.321
     - 36.1
     - 1.324
     - 40.2
     - 1.00
     - 41.0
     - short by 39.4 mV
   * - 550
     - 1.434
     - 36.4
     - 1.436
     - 39.5
     - 1.00
     - 17.0
     - short by 62.0 mV
   * - 596
     - 1.324
     - 30.0
     - 1.325
     - 33.0
     - 1.00
     - 11.0
     - short by 55.0 mV
   * - 608
     - 1.361
     - 44.0
     - 1.364
     - 41.8
     - 1.00
     - 27.2
     - short by 60.9 mV
   * - 619
     - 1.442
     - 38.0
     - 1.443
     - 42.1
     - 1.00
     - 11.0
     - short by 73.2 mV
   * - 620
     - 1.319
     - 39.5
     - 1.320
     - 44.0
     - 1.00
     - 32.9
     - short by 55.2 mV
   * - 622
     - 1.412
     - 37.7
     - 1.412
     - 41.6
     - 1.00
     - 37.0
     - short by 46.1 mV
   * - 638
     - 1.417
     - 38.3
     - 1.418
     - 42.1
     - 1.00
     - 7.0
     - short by 77.3 mV
   * - 679
     - 1.411
     - 70.0
     - 1.414
     - 68.3
     - 1.00
     - 17.0
     - short by 122.9 mV
   * - 694
     - 1.369
     - 26.4
     - 1.372
     - 23.2
     - 1.00
     - 47.0
     - short by 5.7 mV
   * - 712
     - 1.455
     - 33.6
     - 1.457
     - 31.8
     - 1.00
     - 13.0
     - short by 54.2 mV
   * - 730
     - 1.414
     - 37.3
     - 1.417
     - 36.9
     - 1.00
     - 21.0
     - short by 53.7 mV
   * - 738
     - 1.391
     - 48.1
     - 1.394
     - 44.5
     - 1.00
     - 27.0
     - short by 69.2 mV
   * - 749
     - 1.401
     - 36.6
     - 1.404
     - 35.3
     - 1.00
     - 3.0
     - short by 70.3 mV
   * - 757
     - 1.467
     - 36.8
     - 1.470
     - 33.8
     - 1.00
     - 7.0
     - short by 66.7 mV
   * - 759
     - 1.428
     - 48.0
     - 1.431
     - 47.3
     - 1.00
     - 27.0
     - short by 69.0 mV
   * - 767
     - 1.347
     - 27.6
     - 1.351
     - 24.4
     - 1.00
     - 7.0
     - short by 48.2 mV
   * - 783
     - 1.333
     - 27.4
     - 1.334
     - 30.2
     - 1.00
     - 14.9
     - short by 45.4 mV
   * - 797
     - 1.346
     - 35.6
     - 1.349
     - 39.4
     - 1.00
     - 53.7
     - short by 25.1 mV
   * - 798
     - 1.366
     - 36.6
     - 1.368
     - 40.6
     - 1.00
     - 86.9
     - accepted
   * - 802
     - 1.430
     - 35.1
     - 1.432
     - 38.2
     - 1.00
     - 29.0
     - short by 47.4 mV
   * - 807
     - 1.329
     - 29.0
     - 1.333
     - 26.7
     - 1.00
     - 23.0
     - short by 35.0 mV
   * - 819
     - 1.333
     - 32.3
     - 1.334
     - 35.6
     - 1.00
     - 15.0
     - short by 56.2 mV
   * - 820
     - 1.353
     - 33.3
     - 1.355
     - 36.8
     - 1.00
     - 52.1
     - short by 21.5 mV
   * - 821
     - 1.321
     - 34.4
     - 1.323
     - 37.7
     - 1.00
     - 11.5
     - short by 63.9 mV
   * - 822
     - 1.340
     - 29.7
     - 1.341
     - 32.5
     - 1.00
     - 29.0
     - short by 36.0 mV
   * - 831
     - 1.415
     - 40.0
     - 1.417
     - 44.0
     - 1.00
     - 27.0
     - short by 61.0 mV
   * - 832
     - 1.335
     - 38.0
     - 1.337
     - 42.2
     - 1.00
     - 61.3
     - short by 23.1 mV
   * - 833
     - 1.421
     - 40.0
     - 1.424
     - 44.0
     - 1.00
     - 6.1
     - short by 81.9 mV
   * - 834
     - 1.396
     - 41.4
     - 1.398
     - 45.5
     - 1.00
     - 39.0
     - short by 52.0 mV
   * - 835
     - 1.375
     - 36.5
     - 1.377
     - 40.3
     - 1.00
     - 79.0
     - short by 1.6 mV
   * - 836
     - 1.381
     - 36.2
     - 1.383
     - 40.4
     - 1.00
     - 79.0
     - short by 1.8 mV
   * - 837
     - 1.332
     - 31.4
     - 1.334
     - 35.4
     - 1.00
     - 72.6
     - accepted
   * - 838
     - 1.368
     - 38.5
     - 1.370
     - 42.5
     - 1.00
     - 75.0
     - short by 10.0 mV
   * - 840
     - 1.402
     - 38.1
     - 1.404
     - 42.0
     - 1.00
     - 43.0
     - short by 41.1 mV
   * - 841
     - 1.352
     - 38.0
     - 1.354
     - 42.3
     - 1.00
     - 73.0
     - short by 11.7 mV
   * - 842
     - 1.373
     - 38.1
     - 1.376
     - 42.0
     - 1.00
     - 65.0
     - short by 18.9 mV
   * - 843
     - 1.376
     - 38.1
     - 1.378
     - 42.0
     - 1.00
     - 65.4
     - short by 18.6 mV
   * - 844
     - 1.355
     - 36.4
     - 1.357
     - 40.4
     - 1.00
     - 83.8
     - accepted
   * - 845
     - 1.341
     - 37.1
     - 1.343
     - 41.2
     - 1.00
     - 68.6
     - short by 13.7 mV
   * - 846
     - 1.345
     - 38.3
     - 1.347
     - 42.3
     - 1.00
     - 69.0
     - short by 15.7 mV
   * - 847
     - 1.350
     - 37.1
     - 1.352
     - 41.3
     - 1.00
     - 81.2
     - short by 1.4 mV
   * - 848
     - 1.326
     - 37.1
     - 1.328
     - 41.3
     - 1.00
     - 49.0
     - short by 33.5 mV
   * - 849
     - 1.357
     - 37.3
     - 1.359
     - 41.4
     - 1.00
     - 83.0
     - accepted
   * - 850
     - 1.406
     - 39.0
     - 1.409
     - 43.0
     - 1.00
     - 35.0
     - short by 50.9 mV
   * - 851
     - 1.369
     - 36.7
     - 1.371
     - 40.8
     - 1.00
     - 79.4
     - short by 2.2 mV
   * - 852
     - 1.315
     - 37.9
     - 1.317
     - 42.3
     - 1.00
     - 43.0
     - short by 41.6 mV
   * - 853
     - 1.341
     - 34.6
     - 1.343
     - 38.6
     - 1.00
     - 74.9
     - short by 2.3 mV
   * - 854
     - 1.387
     - 37.9
     - 1.390
     - 41.7
     - 1.00
     - 55.0
     - short by 28.5 mV

9 Spread of the committed sizing
================================

.. include:: nornand_spread.rst

10 Transfer curves
==================

The figure below shows Y against the supply for A = 1, B = 0 and for A = 0, B = 1 at each binding corner, drawn by benches/plot_study.py from a modes run of candidate 849 alone.

.. image:: nornand_transfer.png
