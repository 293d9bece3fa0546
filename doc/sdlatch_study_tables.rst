.. sdlatch_study_tables.rst : written by benches/sdlatch_study.tcl (make sdlatch_study)

Runs of make sdlatch_study on commit 89c668d, resumed on 76486eb, on the schematic netlists of the candidates.

Rows at the binding points
--------------------------

Destroy misses and store errors summed over the nine binding points (store at 1.80 V and 1.62 V), the greatest destruction time and the greatest static current holding 1.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 14 12 14

   * - Candidate
     - Sites (model)
     - Destroy misses (worst)
     - t_destroy (ns)
     - Store errors (worst)
     - Static current (uA)
   * - separate
     - 101
     - 0
     - 6.2
     - 0
     - 242.5
   * - shared
     - 88
     - 2
     - 7.0
     - 0
     - 210.5
   * - separate_svt
     - 101
     - 0
     - 6.1
     - 0
     - 242.7
   * - shared_svt
     - 88
     - 2
     - 202.0
     - 0
     - 210.7

300 mismatch samples
--------------------

Latches destroyed in all four states of a sample, the greatest destruction time over the samples, and the samples that kept both values at ss, -40 C and 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 20 16

   * - Candidate
     - Destroyed, tt 25 C
     - Destroyed, ss -40 C
     - Destroyed, ff -40 C
     - Stored, ss -40 C
   * - separate
     - 300 of 300, 6.6 ns
     - 300 of 300, 7.3 ns
     - 300 of 300, 6.8 ns
     - 300 of 300
   * - shared
     - 300 of 300, 7.7 ns
     - 86 of 300, 217.6 ns
     - 300 of 300, 8.2 ns
     - 300 of 300
   * - separate_svt
     - 300 of 300, 6.7 ns
     - 300 of 300, 188.2 ns
     - 300 of 300, 6.8 ns
     - 300 of 300
   * - shared_svt
     - 300 of 300, 7.4 ns
     - 152 of 300, 219.6 ns
     - 300 of 300, 7.5 ns
     - 300 of 300

Glitch cases at ss, -40 C
-------------------------

Time from the start of the drop to the last of the four latches destroyed (ns), and the kit dlxtn_1's D to Q time at the held supply, nominal schematic. None marks a case not settled within the 2 us hold.

.. list-table::
   :header-rows: 1
   :widths: 18 8 11 11 11 11 14

   * - Candidate
     - Level (V)
     - 1 ns
     - 10 ns
     - 100 ns
     - 1 us
     - dlxtn_1 D to Q
   * - separate
     - 0.90
     - 263.8
     - 5.5
     - 50.3
     - 494.2
     - 383.0
   * - separate
     - 0.80
     - 1852.1
     - 5.0
     - 45.2
     - 445.5
     - none
   * - shared
     - 0.90
     - 350.5
     - 51.4
     - 54.0
     - 490.1
     - 383.2
   * - shared
     - 0.80
     - none
     - 562.6
     - 49.0
     - 442.1
     - none
   * - separate_svt
     - 0.90
     - 198.9
     - 5.4
     - 50.2
     - 493.5
     - 383.2
   * - separate_svt
     - 0.80
     - 1400.9
     - 4.9
     - 45.1
     - 444.9
     - none
   * - shared_svt
     - 0.90
     - 284.3
     - 9.0
     - 53.9
     - 489.5
     - 382.9
   * - shared_svt
     - 0.80
     - none
     - 163.4
     - 48.8
     - 441.5
     - none

The accepted candidate is separate.

Glitch cases of separate
------------------------

Time from the start of the drop to the last of the four latches destroyed (ns) at the binding points, nominal schematic, and the kit dlxtn_1's D to Q time at the held supply. None marks a case not settled within the 2 us hold.

.. list-table::
   :header-rows: 1
   :widths: 12 8 11 11 11 11 14

   * - Point
     - Level (V)
     - 1 ns
     - 10 ns
     - 100 ns
     - 1 us
     - dlxtn_1 D to Q
   * - tt, -40 C
     - 0.90
     - 37.0
     - 5.7
     - 52.9
     - 508.9
     - 73.9
   * - tt, -40 C
     - 0.80
     - 256.7
     - 5.2
     - 47.7
     - 458.7
     - 488.4
   * - tt, 25 C
     - 0.90
     - 4.7
     - 5.9
     - 53.4
     - 511.1
     - 8.2
   * - tt, 25 C
     - 0.80
     - 15.5
     - 5.3
     - 48.2
     - 460.6
     - 30.3
   * - tt, 100 C
     - 0.90
     - 1.8
     - 5.7
     - 51.5
     - 494.1
     - 2.7
   * - tt, 100 C
     - 0.80
     - 3.0
     - 5.2
     - 46.5
     - 445.1
     - 5.6
   * - ss, -40 C
     - 0.90
     - 263.8
     - 5.5
     - 50.3
     - 494.2
     - 383.0
   * - ss, -40 C
     - 0.80
     - 1852.1
     - 5.0
     - 45.2
     - 445.5
     - none
   * - ss, 25 C
     - 0.90
     - 17.3
     - 5.6
     - 51.1
     - 487.6
     - 29.0
   * - ss, 25 C
     - 0.80
     - 76.5
     - 5.1
     - 46.1
     - 439.6
     - 126.9
   * - ss, 100 C
     - 0.90
     - 3.6
     - 5.5
     - 48.7
     - 462.7
     - 5.9
   * - ss, 100 C
     - 0.80
     - 8.4
     - 5.0
     - 44.0
     - 417.0
     - 15.6
   * - ff, -40 C
     - 0.90
     - 6.3
     - 6.1
     - 56.0
     - 539.5
     - 14.2
   * - ff, -40 C
     - 0.80
     - 34.0
     - 5.5
     - 50.5
     - 486.2
     - 87.0
   * - ff, 25 C
     - 0.90
     - 1.9
     - 6.2
     - 56.7
     - 546.2
     - 3.1
   * - ff, 25 C
     - 0.80
     - 3.9
     - 5.6
     - 51.1
     - 492.1
     - 8.1
   * - ff, 100 C
     - 0.90
     - 1.2
     - 6.0
     - 55.2
     - 534.8
     - 1.5
   * - ff, 100 C
     - 0.80
     - 1.5
     - 5.5
     - 49.8
     - 481.7
     - 2.6

Over 300 samples at ss, -40 C after a 1 ns drop: the samples whose four latches were destroyed within the hold, the greatest time, and the kit latch's range and the samples in which it did not settle.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 22 16

   * - Level (V)
     - Destroyed
     - Greatest (ns)
     - dlxtn_1 (ns)
     - dlxtn_1 unsettled
   * - 0.90
     - 300 of 300
     - 518.1
     - 227.0 to 872.9
     - 0
   * - 0.80
     - 84 of 300
     - 1995.3
     - 1502.9 to 1988.1
     - 285
