.. opshift_hd__nornand2_1.rst : written by tcl/datasheet.tcl after sign-off

======================
opshift_hd__nornand2_1
======================

1 Function
==========

The cell is a NOR2 of drive 1 at the nominal supply and turns into a NAND2 once the supply falls below its switch voltage, so that a supply pulled down corrupts the state it holds. Its Liberty function and Verilog model are the NOR2, ``Y = (!A&!B)``, and it is marked dont_use and dont_touch with a footprint of its own, so it is placed only by name. Section 7 gives the NAND mode.

2 Pins
======

The pins are listed below. Input capacitances are the mean of rise and fall at tt_025C_1v80, from ``make lib``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Pin
     - Direction
     - Capacitance (fF)
   * - A
     - input
     - 2.05
   * - B
     - input
     - 1.98
   * - Y
     - output
     - --
   * - VPWR
     - power
     - --
   * - VGND
     - ground
     - --
   * - VPB
     - n-well
     - --
   * - VNB
     - p-well
     - --

3 Size
======

The cell is 43 sites wide (19.78 um by 2.72 um), against 3 sites for its kit counterpart sky130_fd_sc_hd__nor2_1, from ``make layout``. Its drawn area is 53.8016 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

Beside the NOR2 inputs the cell holds NM3 and the G capacitor CG, two lvt fingers of 1.36/2.50 um, in a notch of the n-well, the sixteen lvt fingers of NM2 with the four of PM4 over them, and a buffer of two inverters. The lvt devices keep their LVTN 0.38 um from the left edge and from the HVTP over the hvt inputs, and the full-width HVTP band at the top edge leaves PM4 room only over NM2, in an n-well lowered locally (the row-edge rule of the opshift_hd architecture, section 2).

Its area is 14.3 times that of sky130_fd_sc_hd__nor2_1 (3 sites). The layout is shown below, drawn from build/gds/opshift_hd__nornand2_1.gds by doc/layout_png.py in ``make datasheets``. G, Z and X run on met1.

.. image:: opshift_hd__nornand2_1.png
   :width: 100%

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__nornand2_1.spice). Delays and output slews are taken at the centre of the tables, an input slew of 122.5 ps and a load of 6.56 fF, in the slowest side state. Leakage is the mean over the input states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Arc
     - Delay (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - A to Y rise
     - 131.0
     - 83.7
   * - tt_025C_1v80
     - A to Y fall
     - 212.1
     - 46.7
   * - tt_025C_1v80
     - B to Y rise
     - 130.6
     - 83.7
   * - tt_025C_1v80
     - B to Y fall
     - 211.9
     - 46.7
   * - tt_025C_1v80
     - leakage
     - 8.35e+07 pW
     - --
   * - ss_100C_1v60
     - A to Y rise
     - 192.4
     - 116.1
   * - ss_100C_1v60
     - A to Y fall
     - 353.9
     - 74.9
   * - ss_100C_1v60
     - B to Y rise
     - 191.6
     - 116.1
   * - ss_100C_1v60
     - B to Y fall
     - 353.5
     - 74.9
   * - ss_100C_1v60
     - leakage
     - 4.16e+07 pW
     - --
   * - ff_n40C_1v95
     - A to Y rise
     - 105.1
     - 73.9
   * - ff_n40C_1v95
     - A to Y fall
     - 145.6
     - 33.0
   * - ff_n40C_1v95
     - B to Y rise
     - 104.8
     - 73.9
   * - ff_n40C_1v95
     - B to Y fall
     - 145.4
     - 33.0
   * - ff_n40C_1v95
     - leakage
     - 1.43e+08 pW
     - --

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

7 NAND mode
===========

The figures below come from ``signoff run signoff/nornand.toml`` on the netlist extracted from the layout, at tt, ss and ff and -40 C, 25 C and 100 C. The switch voltage is the supply at which Y crosses half the supply as the supply falls. The NAND floor is the lowest supply down to which every NAND vector holds within 10% of its rail at each 2 mV step below the one where the switch is seen, and 0.70 V, the end of the sweep, where none fails. The spread and sample rows come from 100 mismatch samples at each of their points, the cold samples at ss and ff -40 C, and a sample keeps both modes when both truth tables hold and its NAND floor is 0.80 V or lower. The response is the time from the start of a 10 ns drop of the supply from 1.80 V to 0.90 V to Y rising through 0.45 V, with 5 fF on Y, in each input state that fights, and the cold response rows time 100 mismatch samples at ss -40 C. A heavier load on Y turns later at low supply in the cold. The fight current flows for as long as the inputs differ, and the bias current in every state, both at 1.80 V. The cell's Liberty leakage states carry them.

.. list-table::
   :header-rows: 1
   :widths: 28 8 12 20 12 20

   * - Figure
     - Unit
     - Least
     - Where
     - Greatest
     - Where
   * - Switch voltage, A = 1, B = 0
     - V
     - 1.315
     - ff temp=25
     - 1.391
     - ss temp=100
   * - Switch voltage, A = 0, B = 1
     - V
     - 1.315
     - ff temp=25
     - 1.391
     - ss temp=100
   * - Mean +- 3 sigma at tt, A = 1, B = 0
     - V
     - 1.278
     - tt, 3sigma of 100 samples
     - 1.407
     - tt, 3sigma of 100 samples
   * - Mean +- 3 sigma at tt, A = 0, B = 1
     - V
     - 1.283
     - tt, 3sigma of 100 samples
     - 1.403
     - tt, 3sigma of 100 samples
   * - Mean +- 3 sigma at ss 100 C, A = 1, B = 0
     - V
     - 1.318
     - ss temp=100, 3sigma of 100 samples
     - 1.454
     - ss temp=100, 3sigma of 100 samples
   * - Mean +- 3 sigma at ss 100 C, A = 0, B = 1
     - V
     - 1.323
     - ss temp=100, 3sigma of 100 samples
     - 1.449
     - ss temp=100, 3sigma of 100 samples
   * - Mean +- 3 sigma at ff -40 C, A = 1, B = 0
     - V
     - 1.256
     - ff temp=-40, 3sigma of 100 samples
     - 1.379
     - ff temp=-40, 3sigma of 100 samples
   * - Mean +- 3 sigma at ff -40 C, A = 0, B = 1
     - V
     - 1.261
     - ff temp=-40, 3sigma of 100 samples
     - 1.374
     - ff temp=-40, 3sigma of 100 samples
   * - Mean +- 3 sigma at ss -40 C, A = 1, B = 0
     - V
     - 1.288
     - ss temp=-40, 3sigma of 100 samples
     - 1.448
     - ss temp=-40, 3sigma of 100 samples
   * - Mean +- 3 sigma at ss -40 C, A = 0, B = 1
     - V
     - 1.294
     - ss temp=-40, 3sigma of 100 samples
     - 1.443
     - ss temp=-40, 3sigma of 100 samples
   * - NAND floor
     - V
     - 0.7
     - tt temp=-40
     - 0.7
     - tt temp=-40
   * - Share of samples keeping both modes at tt
     - --
     - 1
     - tt, mean of 100 samples
     - 1
     - tt, mean of 100 samples
   * - Share keeping both modes at ss, ff -40 C
     - --
     - 1
     - ss temp=-40, mean of 100 samples
     - 1
     - ss temp=-40, mean of 100 samples
   * - Response, 1.80 V to 0.90 V, A = 1, B = 0
     - ns
     - 5.074
     - ss temp=100
     - 5.869
     - ff temp=25
   * - Response, 1.80 V to 0.90 V, A = 0, B = 1
     - ns
     - 5.074
     - ss temp=100
     - 5.868
     - ff temp=25
   * - Response of samples at ss -40 C, A = 1, B = 0
     - ns
     - 4.62
     - ss temp=-40 sample 70
     - 6.738
     - ss temp=-40 sample 72
   * - Response of samples at ss -40 C, A = 0, B = 1
     - ns
     - 4.575
     - ss temp=-40 sample 81
     - 6.018
     - ss temp=-40 sample 23
   * - Recovery, 0.90 V to 1.80 V
     - ns
     - 4.786
     - ff temp=-40
     - 6.201
     - ss temp=-40
   * - Fight current, A = 1, B = 0
     - uA
     - 52.71
     - ss temp=-40
     - 113.3
     - ff temp=100
   * - Bias current, A = B = 0
     - uA
     - 3.118
     - ss temp=-40
     - 16
     - ff temp=100

The previous drawing (23 and 24 sites, without the G capacitor CG, with NM2 in ten fingers and PM4 in three) drew, in the sign-off run of commit 89e8326, a fight current of 43.7 uA to 81.2 uA and a bias current of 2.9 uA to 14.8 uA at the same nine points; the wider pull-ups and the stronger NM2 and PM4 that hold the NAND floor and the cold response of the weakest mismatch samples raise both (doc/design_review.rst, section 7).

At the skewed corners the switch point rests on fights between n and p devices that the kit's models move by a few hundred millivolts. In the sign-off run no switch voltage was found at sf or fs: up to 4 of the four NOR vectors failed at 1.80 V and 1.62 V (fs temp=-40), and up to 4 of the four NAND vectors at 1.10 V and 0.90 V (sf temp=-40). The skewed corners are a known weakness of this structure.
