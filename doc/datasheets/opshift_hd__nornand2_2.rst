.. opshift_hd__nornand2_2.rst : written by tcl/datasheet.tcl after sign-off

======================
opshift_hd__nornand2_2
======================

1 Function
==========

The cell is a NOR2 of drive 2 at the nominal supply and turns into a NAND2 once the supply falls below its switch voltage, so that a supply pulled down corrupts the state it holds. Its Liberty function and Verilog model are the NOR2, ``Y = (!A&!B)``, and it is marked dont_use and dont_touch with a footprint of its own, so it is placed only by name. Section 7 gives the NAND mode.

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
     - 1.96
   * - B
     - input
     - 1.92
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

The cell is 20 sites wide (9.20 um by 2.72 um), against 5 sites for its kit counterpart sky130_fd_sc_hd__nor2_2, from ``make layout``. Its drawn area is 25.024 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

Its area is 6.7 times that of sky130_fd_sc_hd__nor2_1 (3 sites). The layout is shown below, drawn from build/gds/opshift_hd__nornand2_2.gds by doc/layout_png.py in ``make datasheets``. Z and X cross the cell on met1.

.. image:: opshift_hd__nornand2_2.png
   :width: 100%

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__nornand2_2.spice). Delays and output slews are taken at the centre of the tables, an input slew of 122.5 ps and a load of 8.42 fF, in the slowest side state. Leakage is the mean over the input states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Arc
     - Delay (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - A to Y rise
     - 201.6
     - 58.1
   * - tt_025C_1v80
     - A to Y fall
     - 221.2
     - 37.4
   * - tt_025C_1v80
     - B to Y rise
     - 201.3
     - 58.1
   * - tt_025C_1v80
     - B to Y fall
     - 221.4
     - 37.4
   * - tt_025C_1v80
     - leakage
     - 4.39e+07 pW
     - --
   * - ss_100C_1v60
     - A to Y rise
     - 312.9
     - 82.9
   * - ss_100C_1v60
     - A to Y fall
     - 462.6
     - 63.6
   * - ss_100C_1v60
     - B to Y rise
     - 312.4
     - 83.0
   * - ss_100C_1v60
     - B to Y fall
     - 468.7
     - 64.0
   * - ss_100C_1v60
     - leakage
     - 2.03e+07 pW
     - --
   * - ff_n40C_1v95
     - A to Y rise
     - 153.2
     - 50.1
   * - ff_n40C_1v95
     - A to Y fall
     - 153.6
     - 28.4
   * - ff_n40C_1v95
     - B to Y rise
     - 153.0
     - 50.1
   * - ff_n40C_1v95
     - B to Y fall
     - 153.6
     - 28.3
   * - ff_n40C_1v95
     - leakage
     - 7.41e+07 pW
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
     - open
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

The figures below come from ``signoff run signoff/nornand.toml`` on the netlist extracted from the layout, at tt, ss and ff and -40 C, 25 C and 100 C. The switch voltage is the supply at which Y crosses half the supply as the supply falls. The spread rows are the mean +- 3 sigma of 100 mismatch samples at tt. The fight current flows for as long as the inputs differ, and the bias current in every state, both at 1.80 V. The cell's Liberty leakage states carry them.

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
     - 1.291
     - ff temp=-40
     - 1.451
     - ss temp=100
   * - Switch voltage, A = 0, B = 1
     - V
     - 1.291
     - ff temp=-40
     - 1.451
     - ss temp=100
   * - Mean +- 3 sigma, A = 1, B = 0
     - V
     - 1.265
     - tt, 3sigma of 100 samples
     - 1.459
     - tt, 3sigma of 100 samples
   * - Mean +- 3 sigma, A = 0, B = 1
     - V
     - 1.272
     - tt, 3sigma of 100 samples
     - 1.457
     - tt, 3sigma of 100 samples
   * - Response, 1.80 V to 0.90 V
     - ns
     - 5.73
     - ss temp=100
     - 99.5
     - ss temp=-40
   * - Recovery, 0.90 V to 1.80 V
     - ns
     - 5.523
     - ff temp=25
     - 7.784
     - ss temp=-40
   * - Fight current, A = 1, B = 0
     - uA
     - 34.82
     - ss temp=-40
     - 59.29
     - ff temp=100
   * - Bias current, A = B = 0
     - uA
     - 1.546
     - ss temp=-40
     - 7.323
     - ff temp=100

At the skewed corners the switch point rests on fights between n and p devices that the kit's models move by a few hundred millivolts. In the sign-off run no switch voltage was found at sf or fs: up to 4 of the four NOR vectors failed at 1.80 V and 1.62 V (fs temp=-40), and up to 4 of the four NAND vectors at 1.10 V and 0.90 V (sf temp=-40). The skewed corners are a known weakness of this structure.
