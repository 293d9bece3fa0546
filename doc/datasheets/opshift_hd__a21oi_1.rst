.. opshift_hd__a21oi_1.rst : written by tcl/datasheet.tcl after sign-off

===================
opshift_hd__a21oi_1
===================

1 Function
==========

The cell is an A21OI of drive 1. Its Liberty function is ``Y = (!A1&!B1) | (!A2&!B1)``.

2 Pins
======

The pins are listed below. Input capacitances are the mean of rise and fall at tt_025C_1v80, from ``make lib``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Pin
     - Direction
     - Capacitance (fF)
   * - A1
     - input
     - 2.47
   * - A2
     - input
     - 2.37
   * - B1
     - input
     - 2.54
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

The cell is 4 sites wide (1.84 um by 2.72 um), against 4 sites for its kit counterpart sky130_fd_sc_hd__a21oi_1, from ``make layout``. Its drawn area is 5.0048 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__a21oi_1.spice). Delays and output slews are taken at the centre of the tables, an input slew of 122.5 ps and a load of 6.09 fF, in the slowest side state. Leakage is the mean over the input states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Arc
     - Delay (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - A1 to Y rise
     - 205.0
     - 167.9
   * - tt_025C_1v80
     - A1 to Y fall
     - 101.9
     - 72.4
   * - tt_025C_1v80
     - A2 to Y rise
     - 225.6
     - 184.8
   * - tt_025C_1v80
     - A2 to Y fall
     - 100.4
     - 69.5
   * - tt_025C_1v80
     - B1 to Y rise
     - 201.3
     - 184.7
   * - tt_025C_1v80
     - B1 to Y fall
     - 71.9
     - 54.9
   * - tt_025C_1v80
     - leakage
     - 1.51 pW
     - --
   * - ss_100C_1v60
     - A1 to Y rise
     - 284.7
     - 241.4
   * - ss_100C_1v60
     - A1 to Y fall
     - 145.7
     - 110.0
   * - ss_100C_1v60
     - A2 to Y rise
     - 313.8
     - 264.6
   * - ss_100C_1v60
     - A2 to Y fall
     - 149.1
     - 110.1
   * - ss_100C_1v60
     - B1 to Y rise
     - 276.4
     - 264.6
   * - ss_100C_1v60
     - B1 to Y fall
     - 98.0
     - 67.1
   * - ss_100C_1v60
     - leakage
     - 6.42 pW
     - --
   * - ff_n40C_1v95
     - A1 to Y rise
     - 168.6
     - 138.0
   * - ff_n40C_1v95
     - A1 to Y fall
     - 73.2
     - 58.3
   * - ff_n40C_1v95
     - A2 to Y rise
     - 185.3
     - 152.1
   * - ff_n40C_1v95
     - A2 to Y fall
     - 71.9
     - 52.4
   * - ff_n40C_1v95
     - B1 to Y rise
     - 166.6
     - 151.8
   * - ff_n40C_1v95
     - B1 to Y fall
     - 50.2
     - 48.8
   * - ff_n40C_1v95
     - leakage
     - 4.78 pW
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
