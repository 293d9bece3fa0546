.. nornand_glitch_tables.rst : written by benches/glitch_study.tcl (make glitch)

Runs of make glitch on commit 376472b-dirty, read again with GLITCH_FLAGS=--saved on commit 3ab7d36, which reran the probes and the pull-up operating points.

Binding points
--------------

Times from the start of the drop to Y within 10% of its rail, and for the kit cells from their input's switch at the end of the drop. The worst multiple is the greatest time of the four gate cases after the supply reached its level, over the inverter's time. None marks a case that did not settle within the 2 us hold.

.. list-table::
   :header-rows: 1
   :widths: 9 7 7 8 8 8 8 8 8 9 9

   * - Point
     - Level (V)
     - Drop (ns)
     - X1, A = 1 (ns)
     - X1, B = 1 (ns)
     - X2, A = 1 (ns)
     - X2, B = 1 (ns)
     - inv_1 (ns)
     - dlxtn_1 D (ns)
     - dlxtn_1 GATE_N (ns)
     - Worst multiple
   * - tt, -40 C
     - 0.90
     - 1
     - 52.8
     - 52.6
     - 34.8
     - 34.6
     - 43.1
     - 104.3
     - 122.9
     - 1.20
   * - tt, -40 C
     - 0.90
     - 10
     - 5.7
     - 5.7
     - 5.6
     - 5.6
     - 43.0
     - 102.9
     - 122.4
     - 0.00
   * - tt, -40 C
     - 0.90
     - 100
     - 51.6
     - 51.6
     - 51.7
     - 51.7
     - 43.0
     - 102.0
     - 122.3
     - 0.00
   * - tt, -40 C
     - 0.90
     - 1000
     - 503.4
     - 503.4
     - 504.6
     - 504.6
     - 43.8
     - 102.7
     - 123.1
     - 0.00
   * - tt, -40 C
     - 0.80
     - 1
     - 366.3
     - 364.9
     - 245.3
     - 243.9
     - 290.8
     - 692.9
     - 816.8
     - 1.26
   * - tt, -40 C
     - 0.80
     - 10
     - 5.2
     - 5.1
     - 5.0
     - 5.0
     - 288.7
     - 683.7
     - 811.3
     - 0.00
   * - tt, -40 C
     - 0.80
     - 100
     - 46.5
     - 46.5
     - 46.6
     - 46.6
     - 288.3
     - 674.9
     - 809.1
     - 0.00
   * - tt, -40 C
     - 0.80
     - 1000
     - 453.4
     - 453.4
     - 454.5
     - 454.5
     - 288.2
     - 670.5
     - 808.5
     - 0.00
   * - tt, 25 C
     - 0.90
     - 1
     - 4.7
     - 4.7
     - 3.3
     - 3.3
     - 3.7
     - 12.0
     - 14.2
     - 1.01
   * - tt, 25 C
     - 0.90
     - 10
     - 5.7
     - 5.7
     - 5.7
     - 5.7
     - 3.7
     - 11.8
     - 14.2
     - 0.00
   * - tt, 25 C
     - 0.90
     - 100
     - 52.2
     - 52.2
     - 52.4
     - 52.4
     - 3.7
     - 11.8
     - 14.2
     - 0.00
   * - tt, 25 C
     - 0.90
     - 1000
     - 507.7
     - 507.7
     - 508.9
     - 508.9
     - 4.1
     - 12.3
     - 14.6
     - 0.00
   * - tt, 25 C
     - 0.80
     - 1
     - 16.5
     - 16.4
     - 10.5
     - 10.5
     - 14.7
     - 44.2
     - 52.9
     - 1.05
   * - tt, 25 C
     - 0.80
     - 10
     - 5.2
     - 5.2
     - 5.1
     - 5.1
     - 14.6
     - 43.6
     - 52.5
     - 0.00
   * - tt, 25 C
     - 0.80
     - 100
     - 47.1
     - 47.1
     - 47.2
     - 47.2
     - 14.6
     - 43.4
     - 52.4
     - 0.00
   * - tt, 25 C
     - 0.80
     - 1000
     - 457.3
     - 457.3
     - 458.4
     - 458.4
     - 14.8
     - 43.5
     - 52.6
     - 0.00
   * - tt, 100 C
     - 0.90
     - 1
     - 1.5
     - 1.5
     - 1.2
     - 1.2
     - 1.0
     - 3.9
     - 4.6
     - 0.48
   * - tt, 100 C
     - 0.90
     - 10
     - 5.5
     - 5.5
     - 5.5
     - 5.5
     - 1.0
     - 3.9
     - 4.6
     - 0.00
   * - tt, 100 C
     - 0.90
     - 100
     - 50.4
     - 50.4
     - 50.6
     - 50.6
     - 1.0
     - 3.9
     - 4.6
     - 0.00
   * - tt, 100 C
     - 0.90
     - 1000
     - 491.5
     - 491.5
     - 492.1
     - 492.1
     - 1.5
     - 4.3
     - 5.1
     - 0.00
   * - tt, 100 C
     - 0.80
     - 1
     - 2.2
     - 2.2
     - 1.7
     - 1.7
     - 2.0
     - 8.2
     - 9.7
     - 0.60
   * - tt, 100 C
     - 0.80
     - 10
     - 5.0
     - 5.0
     - 5.0
     - 5.0
     - 2.0
     - 8.1
     - 9.7
     - 0.00
   * - tt, 100 C
     - 0.80
     - 100
     - 45.5
     - 45.5
     - 45.6
     - 45.6
     - 2.0
     - 8.1
     - 9.7
     - 0.00
   * - tt, 100 C
     - 0.80
     - 1000
     - 442.6
     - 442.6
     - 443.2
     - 443.2
     - 2.2
     - 8.2
     - 9.8
     - 0.00
   * - ss, -40 C
     - 0.90
     - 1
     - 338.4
     - 337.4
     - 262.6
     - 261.7
     - 186.2
     - 570.6
     - 690.5
     - 1.81
   * - ss, -40 C
     - 0.90
     - 10
     - 5.5
     - 5.5
     - 5.4
     - 5.4
     - 185.4
     - 562.2
     - 686.0
     - 0.00
   * - ss, -40 C
     - 0.90
     - 100
     - 49.4
     - 49.4
     - 49.4
     - 49.4
     - 185.2
     - 554.7
     - 684.4
     - 0.00
   * - ss, -40 C
     - 0.90
     - 1000
     - 483.1
     - 483.1
     - 484.1
     - 484.1
     - 186.1
     - 552.5
     - 684.8
     - 0.00
   * - ss, -40 C
     - 0.80
     - 1
     - none
     - none
     - 1931.8
     - 1923.4
     - 1298.1
     - none
     - none
     - none
   * - ss, -40 C
     - 0.80
     - 10
     - 5.1
     - 5.1
     - 4.9
     - 4.9
     - 1284.0
     - none
     - none
     - 0.00
   * - ss, -40 C
     - 0.80
     - 100
     - 44.5
     - 44.5
     - 44.5
     - 44.5
     - 1280.5
     - none
     - none
     - 0.00
   * - ss, -40 C
     - 0.80
     - 1000
     - 435.1
     - 435.1
     - 436.0
     - 436.0
     - 1280.0
     - none
     - none
     - 0.00
   * - ss, 25 C
     - 0.90
     - 1
     - 18.3
     - 18.2
     - 13.7
     - 13.7
     - 11.8
     - 43.8
     - 52.3
     - 1.47
   * - ss, 25 C
     - 0.90
     - 10
     - 5.5
     - 5.5
     - 5.4
     - 5.4
     - 11.7
     - 43.2
     - 52.0
     - 0.00
   * - ss, 25 C
     - 0.90
     - 100
     - 49.7
     - 49.7
     - 49.9
     - 49.9
     - 11.7
     - 43.0
     - 52.0
     - 0.00
   * - ss, 25 C
     - 0.90
     - 1000
     - 482.0
     - 482.0
     - 483.3
     - 483.3
     - 11.7
     - 42.9
     - 52.0
     - 0.00
   * - ss, 25 C
     - 0.80
     - 1
     - 84.5
     - 84.1
     - 63.7
     - 63.3
     - 53.5
     - 192.7
     - 233.0
     - 1.56
   * - ss, 25 C
     - 0.80
     - 10
     - 5.0
     - 5.0
     - 4.9
     - 4.9
     - 53.0
     - 190.7
     - 230.8
     - 0.00
   * - ss, 25 C
     - 0.80
     - 100
     - 44.9
     - 44.9
     - 45.0
     - 45.0
     - 52.9
     - 188.7
     - 230.1
     - 0.00
   * - ss, 25 C
     - 0.80
     - 1000
     - 434.2
     - 434.2
     - 435.4
     - 435.4
     - 53.5
     - 188.5
     - 230.6
     - 0.00
   * - ss, 100 C
     - 0.90
     - 1
     - 3.0
     - 3.0
     - 2.4
     - 2.4
     - 2.0
     - 9.0
     - 10.5
     - 1.03
   * - ss, 100 C
     - 0.90
     - 10
     - 5.2
     - 5.2
     - 5.2
     - 5.2
     - 2.0
     - 8.8
     - 10.5
     - 0.00
   * - ss, 100 C
     - 0.90
     - 100
     - 47.4
     - 47.4
     - 47.6
     - 47.6
     - 2.0
     - 8.8
     - 10.5
     - 0.00
   * - ss, 100 C
     - 0.90
     - 1000
     - 459.2
     - 459.2
     - 460.1
     - 460.1
     - 2.0
     - 8.8
     - 10.5
     - 0.00
   * - ss, 100 C
     - 0.80
     - 1
     - 6.8
     - 6.7
     - 5.0
     - 4.9
     - 5.2
     - 24.0
     - 28.1
     - 1.11
   * - ss, 100 C
     - 0.80
     - 10
     - 4.8
     - 4.8
     - 4.7
     - 4.7
     - 5.2
     - 23.6
     - 27.9
     - 0.00
   * - ss, 100 C
     - 0.80
     - 100
     - 42.8
     - 42.8
     - 43.0
     - 43.0
     - 5.1
     - 23.5
     - 27.8
     - 0.00
   * - ss, 100 C
     - 0.80
     - 1000
     - 413.6
     - 413.6
     - 414.5
     - 414.5
     - 5.1
     - 23.4
     - 27.8
     - 0.00
   * - ff, -40 C
     - 0.90
     - 1
     - 9.4
     - 9.4
     - 5.8
     - 5.8
     - 8.7
     - 19.5
     - 22.9
     - 0.97
   * - ff, -40 C
     - 0.90
     - 10
     - 6.0
     - 6.0
     - 5.9
     - 5.9
     - 8.6
     - 19.3
     - 22.8
     - 0.00
   * - ff, -40 C
     - 0.90
     - 100
     - 54.9
     - 54.9
     - 55.1
     - 55.1
     - 8.7
     - 19.2
     - 22.8
     - 0.00
   * - ff, -40 C
     - 0.90
     - 1000
     - 536.5
     - 536.5
     - 537.7
     - 537.7
     - 8.9
     - 19.5
     - 23.1
     - 0.00
   * - ff, -40 C
     - 0.80
     - 1
     - 57.7
     - 57.6
     - 33.0
     - 32.9
     - 56.3
     - 118.5
     - 138.3
     - 1.01
   * - ff, -40 C
     - 0.80
     - 10
     - 5.4
     - 5.4
     - 5.3
     - 5.3
     - 56.1
     - 116.8
     - 137.7
     - 0.00
   * - ff, -40 C
     - 0.80
     - 100
     - 49.5
     - 49.5
     - 49.6
     - 49.6
     - 56.1
     - 115.7
     - 137.6
     - 0.00
   * - ff, -40 C
     - 0.80
     - 1000
     - 483.2
     - 483.2
     - 484.3
     - 484.3
     - 56.1
     - 115.4
     - 137.6
     - 0.00
   * - ff, 25 C
     - 0.90
     - 1
     - 1.8
     - 1.8
     - 1.4
     - 1.4
     - 1.4
     - 4.4
     - 5.2
     - 0.57
   * - ff, 25 C
     - 0.90
     - 10
     - 6.0
     - 6.0
     - 6.0
     - 6.0
     - 1.4
     - 4.3
     - 5.2
     - 0.00
   * - ff, 25 C
     - 0.90
     - 100
     - 55.7
     - 55.7
     - 55.9
     - 55.9
     - 1.4
     - 4.3
     - 5.2
     - 0.00
   * - ff, 25 C
     - 0.90
     - 1000
     - 543.9
     - 543.9
     - 544.7
     - 544.7
     - 1.4
     - 4.3
     - 5.2
     - 0.00
   * - ff, 25 C
     - 0.80
     - 1
     - 3.8
     - 3.8
     - 2.5
     - 2.5
     - 3.9
     - 11.5
     - 13.8
     - 0.70
   * - ff, 25 C
     - 0.80
     - 10
     - 5.4
     - 5.4
     - 5.4
     - 5.4
     - 3.9
     - 11.4
     - 13.7
     - 0.00
   * - ff, 25 C
     - 0.80
     - 100
     - 50.2
     - 50.2
     - 50.4
     - 50.4
     - 3.9
     - 11.4
     - 13.7
     - 0.00
   * - ff, 25 C
     - 0.80
     - 1000
     - 489.8
     - 489.8
     - 490.6
     - 490.6
     - 4.5
     - 12.0
     - 14.4
     - 0.00
   * - ff, 100 C
     - 0.90
     - 1
     - 1.0
     - 1.0
     - 0.9
     - 0.9
     - 0.6
     - 2.2
     - 2.6
     - 0.00
   * - ff, 100 C
     - 0.90
     - 10
     - 5.8
     - 5.8
     - 5.8
     - 5.8
     - 0.6
     - 2.2
     - 2.6
     - 0.00
   * - ff, 100 C
     - 0.90
     - 100
     - 54.3
     - 54.3
     - 54.4
     - 54.4
     - 0.6
     - 2.2
     - 2.6
     - 0.00
   * - ff, 100 C
     - 0.90
     - 1000
     - 532.9
     - 532.9
     - 533.2
     - 533.2
     - 0.6
     - 2.1
     - 2.6
     - 0.00
   * - ff, 100 C
     - 0.80
     - 1
     - 1.0
     - 1.0
     - 0.9
     - 0.9
     - 1.0
     - 3.7
     - 4.5
     - 0.00
   * - ff, 100 C
     - 0.80
     - 10
     - 5.3
     - 5.3
     - 5.3
     - 5.3
     - 1.0
     - 3.7
     - 4.4
     - 0.00
   * - ff, 100 C
     - 0.80
     - 100
     - 48.9
     - 48.9
     - 49.1
     - 49.1
     - 1.0
     - 3.7
     - 4.4
     - 0.00
   * - ff, 100 C
     - 0.80
     - 1000
     - 479.8
     - 479.8
     - 480.1
     - 480.1
     - 1.1
     - 3.8
     - 4.5
     - 0.00

The worst case at each point is listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 30 14 14

   * - Point
     - Worst multiple
     - Case
     - Gate after the level (ns)
     - inv_1 (ns)
   * - tt, -40 C
     - 1.26
     - X1, A = 1, 1 ns to 0.80 V
     - 365.3
     - 290.8
   * - tt, 25 C
     - 1.05
     - X1, A = 1, 1 ns to 0.80 V
     - 15.5
     - 14.7
   * - tt, 100 C
     - 0.60
     - X1, A = 1, 1 ns to 0.80 V
     - 1.2
     - 2.0
   * - ss, -40 C
     - none
     - X1, A = 1, 1 ns to 0.80 V
     - none
     - 1298.1
   * - ss, 25 C
     - 1.56
     - X1, A = 1, 1 ns to 0.80 V
     - 83.5
     - 53.5
   * - ss, 100 C
     - 1.11
     - X1, A = 1, 1 ns to 0.80 V
     - 5.8
     - 5.2
   * - ff, -40 C
     - 1.01
     - X1, A = 1, 1 ns to 0.80 V
     - 56.7
     - 56.3
   * - ff, 25 C
     - 0.70
     - X1, A = 1, 1 ns to 0.80 V
     - 2.8
     - 3.9
   * - ff, 100 C
     - 0.00
     - X1, A = 1, 1 ns to 0.90 V
     - 0.0
     - 0.6

At ss, -40 C the node G of X1 where the supply reaches its level, and the times from the start of the drop to X and to Y within 10% of the rail, with A = 1, B = 0, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 14

   * - Level (V)
     - Drop (ns)
     - G at the level (V)
     - X settled (ns)
     - Y settled (ns)
     - inv_1 (ns)
   * - 0.90
     - 1
     - 0.3290
     - 187.9
     - 338.4
     - 186.2
   * - 0.90
     - 10
     - 0.3698
     - 5.3
     - 5.5
     - 185.4
   * - 0.90
     - 100
     - 0.4102
     - 53.9
     - 49.4
     - 185.2
   * - 0.90
     - 1000
     - 0.4389
     - 556.3
     - 483.1
     - 186.1
   * - 0.80
     - 1
     - 0.2563
     - 1396.9
     - none
     - 1298.1
   * - 0.80
     - 10
     - 0.2980
     - 4.8
     - 5.1
     - 1284.0
   * - 0.80
     - 100
     - 0.3418
     - 48.4
     - 44.5
     - 1280.5
   * - 0.80
     - 1000
     - 0.3735
     - 500.2
     - 435.1
     - 1280.0

300 samples at ss, -40 C
------------------------

Each gate column gives the samples that did not settle within the hold and the greatest time of the others (ns). The kit column counts the samples in which inv_1, the D path and the GATE_N path of dlxtn_1 did not settle. The worst multiple is taken sample by sample over the samples in which the inverter and all four gate cases settled, and the last column counts the other samples.

.. list-table::
   :header-rows: 1
   :widths: 7 7 11 11 11 11 12 10 8 8

   * - Level (V)
     - Drop (ns)
     - X1, A = 1
     - X1, B = 1
     - X2, A = 1
     - X2, B = 1
     - inv_1 (ns)
     - Kit unsettled
     - Worst multiple
     - Samples unsettled
   * - 0.90
     - 1
     - 0, 765.9
     - 0, 734.9
     - 0, 661.1
     - 0, 624.1
     - 88.3 to 372.7
     - 0, 0, 0
     - 7.47
     - 0
   * - 0.90
     - 10
     - 0, 8.7
     - 0, 8.1
     - 0, 7.5
     - 0, 7.2
     - 88.0 to 371.7
     - 0, 0, 0
     - 0.00
     - 0
   * - 0.90
     - 100
     - 0, 59.2
     - 0, 60.3
     - 0, 60.6
     - 0, 60.9
     - 87.9 to 371.6
     - 0, 0, 0
     - 0.00
     - 0
   * - 0.90
     - 1000
     - 0, 582.2
     - 0, 594.1
     - 0, 599.3
     - 0, 603.0
     - 87.9 to 372.7
     - 0, 0, 0
     - 0.00
     - 0
   * - 0.80
     - 1
     - 251, 1998.5
     - 234, 2000.0
     - 137, 1998.6
     - 141, 1997.4
     - 600.4 to 1993.9
     - 23, 300, 300
     - 2.15
     - 298
   * - 0.80
     - 10
     - 0, 9.6
     - 0, 8.9
     - 0, 7.6
     - 0, 6.9
     - 594.2 to 1973.1
     - 23, 300, 300
     - 0.00
     - 23
   * - 0.80
     - 100
     - 0, 53.3
     - 0, 54.4
     - 0, 54.6
     - 0, 54.8
     - 592.8 to 1968.0
     - 23, 300, 300
     - 0.00
     - 23
   * - 0.80
     - 1000
     - 0, 524.4
     - 0, 535.1
     - 0, 539.8
     - 0, 543.1
     - 592.7 to 1967.5
     - 23, 300, 300
     - 0.00
     - 23

300 samples at tt, -40 C
------------------------

Each gate column gives the samples that did not settle within the hold and the greatest time of the others (ns). The kit column counts the samples in which inv_1, the D path and the GATE_N path of dlxtn_1 did not settle. The worst multiple is taken sample by sample over the samples in which the inverter and all four gate cases settled, and the last column counts the other samples.

.. list-table::
   :header-rows: 1
   :widths: 7 7 11 11 11 11 12 10 8 8

   * - Level (V)
     - Drop (ns)
     - X1, A = 1
     - X1, B = 1
     - X2, A = 1
     - X2, B = 1
     - inv_1 (ns)
     - Kit unsettled
     - Worst multiple
     - Samples unsettled
   * - 0.90
     - 1
     - 0, 109.5
     - 0, 115.0
     - 0, 75.2
     - 0, 73.9
     - 20.9 to 85.0
     - 0, 0, 0
     - 3.56
     - 0
   * - 0.90
     - 10
     - 0, 6.7
     - 0, 6.8
     - 0, 6.7
     - 0, 6.7
     - 20.8 to 84.8
     - 0, 0, 0
     - 0.00
     - 0
   * - 0.90
     - 100
     - 0, 59.0
     - 0, 60.4
     - 0, 60.5
     - 0, 61.3
     - 20.7 to 84.8
     - 0, 0, 0
     - 0.00
     - 0
   * - 0.90
     - 1000
     - 0, 576.3
     - 0, 590.4
     - 0, 592.4
     - 0, 600.7
     - 21.3 to 85.6
     - 0, 0, 0
     - 0.00
     - 0
   * - 0.80
     - 1
     - 0, 766.0
     - 0, 803.3
     - 0, 542.1
     - 0, 522.4
     - 139.8 to 579.8
     - 0, 0, 1
     - 3.87
     - 0
   * - 0.80
     - 10
     - 0, 6.1
     - 0, 6.2
     - 0, 6.1
     - 0, 6.1
     - 138.9 to 577.3
     - 0, 0, 1
     - 0.00
     - 0
   * - 0.80
     - 100
     - 0, 53.2
     - 0, 54.5
     - 0, 54.6
     - 0, 55.3
     - 138.7 to 577.0
     - 0, 0, 1
     - 0.00
     - 0
   * - 0.80
     - 1000
     - 0, 519.0
     - 0, 531.7
     - 0, 533.5
     - 0, 541.0
     - 138.7 to 577.5
     - 0, 0, 1
     - 0.00
     - 0

Pull-up at the held supply
--------------------------

The threshold and drain current of one pull-up (pfet_01v8_hvt, 0.58/0.15 um) with its gate at ground, its source at the supply and its drain at half the supply, from an operating point of the model at -40 C, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14

   * - Point
     - Threshold (V)
     - Current at 1.80 V (nA)
     - Current at 0.90 V (nA)
     - Current at 0.80 V (nA)
   * - tt, -40 C
     - 0.937
     - 58384
     - 145
     - 18.7
   * - ss, -40 C
     - 1.032
     - 42321
     - 19.6
     - 2.57
   * - ff, -40 C
     - 0.837
     - 74867
     - 900
     - 137

Probes at ss, -40 C
-------------------

Nominal extracted cells with devices changed, after drops of 1 ns, with the modes bench at the same point. The fight and bias currents are the supply currents of X1 at 1.80 V with A = 1, B = 0 and with A = B = 0.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 8 8 8 8 8 8 8

   * - Netlist
     - X1, 0.90 V (ns)
     - X2, 0.90 V (ns)
     - X1, 0.80 V (ns)
     - X2, 0.80 V (ns)
     - vb_ab_1 (V)
     - vb_ab_2 (V)
     - NAND floor X1 (V)
     - Fight X1 (uA)
     - Bias X1 (uA)
   * - drawn
     - 338.4
     - 262.6
     - none
     - 1931.8
     - 1.377
     - 1.377
     - 0.700
     - 52.712
     - 3.118
   * - nm2_nfet_01v8
     - 213.6
     - 137.3
     - 1653.8
     - 1123.9
     - 1.611
     - 1.611
     - 0.700
     - 52.539
     - 3.118
   * - pullup_pfet_01v8
     - 187.9
     - 105.8
     - 1317.3
     - 735.9
     - 1.457
     - 1.457
     - 0.700
     - 75.697
     - 3.118
   * - output_pfet_01v8
     - 171.9
     - 172.9
     - 1282.2
     - 1287.3
     - 1.373
     - 1.373
     - 0.700
     - 52.712
     - 3.118
   * - cg_double
     - 308.8
     - 233.0
     - none
     - 1697.7
     - 1.377
     - 1.377
     - 0.700
     - 52.712
     - 3.118
