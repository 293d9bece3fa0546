.. opshift_hd__sdlxtn_1.rst : written by tcl/datasheet.tcl after sign-off

====================
opshift_hd__sdlxtn_1
====================

1 Function
==========

The cell is a D latch of drive 1 that destroys the value it holds when the supply falls below V_B, the switch voltage of its polymorphic gates. Above V_B it is an ordinary latch, in which Q follows D while GATE_N is low and holds while GATE_N is high.

Below V_B an always-off stage forces the internal gate signal to 0 whatever GATE_N does, and the two gating gates turn NAND and assert set and reset together. Both nodes of the storage pair, two plain NOR gates, are driven to 0, a state that holds no value (Q, the inverse of the complement node, is high). When the supply returns, the gating gates turn NOR while the internal gate signal is still 0, so the latch takes the value on D, whatever GATE_N does. Section 7 gives the destruction figures.

Its Liberty cell is a latch (IQ, IQ_N) with data_in D and enable ``!GATE_N``, and ``Q = IQ``. The Verilog model is the same plain latch, so neither shows the destruction. The cell is marked dont_use and dont_touch, so it is placed only by name.

2 Pins
======

The pins are listed below. Input capacitances are the mean of rise and fall at tt_025C_1v80, from ``make lib``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Pin
     - Direction
     - Capacitance (fF)
   * - D
     - input
     - 6.89
   * - GATE_N
     - input
     - 1.89
   * - Q
     - output
     - --
   * - VPWR
     - power
     - --
   * - VGND
     - ground
     - --

The cell has no VPB or VNB pin, because its own taps tie the wells to the rails.

3 Size
======

The cell is 148 sites wide (68.08 um by 2.72 um), against 12 sites for its kit counterpart sky130_fd_sc_hd__dlxtn_1, from ``make layout``. Its drawn area is 185.1776 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

Its area is 12.3 times that of sky130_fd_sc_hd__dlxtn_1 (12 sites). The layout is shown below, drawn from build/gds/opshift_hd__sdlxtn_1.gds by doc/layout_png.py in ``make datasheets``.

.. image:: opshift_hd__sdlxtn_1.png
   :width: 100%

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__sdlxtn_1.spice). Delays and output slews of Q are taken at the centre of their tables, an input slew of 122.5 ps and a load of 9.00 fF, in the slowest side state. Setup and hold of D against GATE_N rising, for each edge of D, and the least low pulse of GATE_N are taken at the centre of their tables, the greatest over the side states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Figure
     - Time (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - D to Q rise
     - 363.9
     - 112.0
   * - tt_025C_1v80
     - D to Q fall
     - 763.7
     - 103.8
   * - tt_025C_1v80
     - GATE_N to Q rise
     - 445.2
     - 112.0
   * - tt_025C_1v80
     - GATE_N to Q fall
     - 729.2
     - 103.8
   * - tt_025C_1v80
     - setup, D rise
     - -152.3
     - --
   * - tt_025C_1v80
     - setup, D fall
     - 23.4
     - --
   * - tt_025C_1v80
     - hold, D rise
     - 156.2
     - --
   * - tt_025C_1v80
     - hold, D fall
     - -19.5
     - --
   * - tt_025C_1v80
     - GATE_N low pulse
     - 833.3
     - --
   * - ss_100C_1v60
     - D to Q rise
     - 553.7
     - 156.2
   * - ss_100C_1v60
     - D to Q fall
     - 1335.2
     - 163.3
   * - ss_100C_1v60
     - GATE_N to Q rise
     - 686.9
     - 156.2
   * - ss_100C_1v60
     - GATE_N to Q fall
     - 1205.1
     - 163.2
   * - ss_100C_1v60
     - setup, D rise
     - -265.6
     - --
   * - ss_100C_1v60
     - setup, D fall
     - -199.2
     - --
   * - ss_100C_1v60
     - hold, D rise
     - 269.5
     - --
   * - ss_100C_1v60
     - hold, D fall
     - 203.1
     - --
   * - ss_100C_1v60
     - GATE_N low pulse
     - 833.3
     - --
   * - ff_n40C_1v95
     - D to Q rise
     - 274.4
     - 98.4
   * - ff_n40C_1v95
     - D to Q fall
     - 522.1
     - 75.3
   * - ff_n40C_1v95
     - GATE_N to Q rise
     - 337.4
     - 98.5
   * - ff_n40C_1v95
     - GATE_N to Q fall
     - 509.9
     - 75.3
   * - ff_n40C_1v95
     - setup, D rise
     - -117.2
     - --
   * - ff_n40C_1v95
     - setup, D fall
     - 66.4
     - --
   * - ff_n40C_1v95
     - hold, D rise
     - 121.1
     - --
   * - ff_n40C_1v95
     - hold, D fall
     - -62.5
     - --
   * - ff_n40C_1v95
     - GATE_N low pulse
     - 833.3
     - --

The leakage at each corner, the cell leakage power of the Liberty, is listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 24

   * - Corner
     - Leakage (uW)
   * - tt_025C_1v80
     - 191.3
   * - ss_100C_1v60
     - 89.1
   * - ff_n40C_1v95
     - 325.4

5 Sign-off
==========

The checks of ``signoff run signoff/opshift_hd.toml`` on this cell are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Check
     - Status
   * - drc
     - pass
   * - abutment
     - pass
   * - lvs
     - pass
   * - pex
     - pass
   * - lef
     - pass
   * - original
     - pass
   * - logic
     - pass
   * - liberty
     - pass
   * - arcs
     - pass
   * - rebuilt
     - pass

6 Characteriser calibration
===========================

The characteriser was run on the kit's own nand2_1 and nor2_1 at tt_025C_1v80, at 72 points of the kit's index, by ``make calibrate``. Its median delay error against the kit's Liberty is 11.15%.

7 Destruction
=============

The figures below come from ``signoff run signoff/sdlatch.toml`` on the netlist extracted from the layout, at tt, ss and ff and -40 C, 25 C and 100 C. The destroy bench holds 0 and 1 in six latches: opaque with D changed after closing, opaque with D kept, and transparent. It drops the supply from 1.80 V to 0.90 V in 10 ns. A latch is destroyed once both storage nodes are within 10% of ground and stay there. One that is not destroyed within 200 ns of the start of the drop, or did not hold its value before it, is a miss. The response is the time from the start of the drop to the last of the six latches being destroyed. The drop bench takes the four opaque latches from 1.80 V to 0.80 V or 0.70 V in 10 ns and holds the supply there for 2 us, and a latch that is not destroyed at the end of the hold is a miss. The yield rows give the share of 100 mismatch samples destroyed at each of their points, and the share of 100 samples at ss -40 C and 1.62 V that held 0 and 1 for 1 us while D toggled.

.. list-table::
   :header-rows: 1
   :widths: 28 8 12 20 12 20

   * - Figure
     - Unit
     - Least
     - Where
     - Greatest
     - Where
   * - Misses, every stored value and GATE_N level
     - --
     - 0
     - tt temp=-40
     - 0
     - tt temp=-40
   * - Misses, opaque, 0.80 V held for 2 us
     - --
     - 0
     - tt drop=0.8 temp=-40
     - 0
     - tt drop=0.8 temp=-40
   * - Misses, opaque, 0.70 V held for 2 us
     - --
     - 0
     - tt drop=0.7 temp=-40
     - 0
     - tt drop=0.7 temp=-40
   * - Response, 1.80 V to 0.90 V
     - ns
     - 4.428
     - ss temp=-40
     - 5.489
     - ss temp=100
   * - Share of samples destroyed at tt 25 C
     - --
     - 1
     - tt temp=25, mean of 100 samples
     - 1
     - tt temp=25, mean of 100 samples
   * - Share of samples destroyed at ss -40 C
     - --
     - 1
     - ss temp=-40, mean of 100 samples
     - 1
     - ss temp=-40, mean of 100 samples
   * - Share of samples destroyed at ff -40 C
     - --
     - 1
     - ff temp=-40, mean of 100 samples
     - 1
     - ff temp=-40, mean of 100 samples
   * - Share of samples storing at ss -40 C, 1.62 V
     - --
     - 1
     - ss temp=-40 vdd=1.62, mean of 100 samples
     - 1
     - ss temp=-40 vdd=1.62, mean of 100 samples

The latch draws a static current of 84.26 uA (ss temp=-40) to 176.7 uA (ff temp=100) at 1.80 V, opaque and holding either value, in the same run (idd_static_0 and idd_static_1, rows leakage_static_0 and leakage_static_1), against a stretch goal of 2 uA. This is a known weakness of the cell. With GATE_N high the always-off gate and one gating gate each hold a ratioed NOR fight, whichever value is stored.
