.. opshift_hd__nor2_4.rst : written by tcl/datasheet.tcl after sign-off

==================
opshift_hd__nor2_4
==================

1 Function
==========

The cell is a NOR2 of drive 4. Its Liberty function is ``Y = (!A&!B)``.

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
     - 9.29
   * - B
     - input
     - 9.14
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

The cell is 9 sites wide (4.14 um by 2.72 um), against 9 sites for its kit counterpart sky130_fd_sc_hd__nor2_4, from ``make layout``. Its drawn area is 11.2608 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__nor2_4.spice). Delays and output slews are taken at the centre of the tables, an input slew of 122.5 ps and a load of 11.22 fF, in the slowest side state. Leakage is the mean over the input states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Arc
     - Delay (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - A to Y rise
     - 123.3
     - 94.2
   * - tt_025C_1v80
     - A to Y fall
     - 51.0
     - 36.7
   * - tt_025C_1v80
     - B to Y rise
     - 141.5
     - 92.5
   * - tt_025C_1v80
     - B to Y fall
     - 59.7
     - 39.0
   * - tt_025C_1v80
     - leakage
     - 5.96 pW
     - --
   * - ss_100C_1v60
     - A to Y rise
     - 161.4
     - 132.0
   * - ss_100C_1v60
     - A to Y fall
     - 74.1
     - 42.4
   * - ss_100C_1v60
     - B to Y rise
     - 191.2
     - 132.5
   * - ss_100C_1v60
     - B to Y fall
     - 83.5
     - 45.0
   * - ss_100C_1v60
     - leakage
     - 16.5 pW
     - --
   * - ff_n40C_1v95
     - A to Y rise
     - 104.7
     - 81.7
   * - ff_n40C_1v95
     - A to Y fall
     - 31.9
     - 32.6
   * - ff_n40C_1v95
     - B to Y rise
     - 117.8
     - 78.2
   * - ff_n40C_1v95
     - B to Y fall
     - 39.5
     - 35.0
   * - ff_n40C_1v95
     - leakage
     - 19.2 pW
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
