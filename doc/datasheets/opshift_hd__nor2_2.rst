.. opshift_hd__nor2_2.rst : written by tcl/datasheet.tcl after sign-off

==================
opshift_hd__nor2_2
==================

1 Function
==========

The cell is a NOR2 of drive 2. Its Liberty function is ``Y = (!A&!B)``.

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
     - 4.77
   * - B
     - input
     - 4.67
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

The cell is 5 sites wide (2.30 um by 2.72 um), against 5 sites for its kit counterpart sky130_fd_sc_hd__nor2_2, from ``make layout``. Its drawn area is 6.256 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__nor2_2.spice). Delays and output slews are taken at the centre of the tables, an input slew of 122.5 ps and a load of 8.42 fF, in the slowest side state. Leakage is the mean over the input states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Arc
     - Delay (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - A to Y rise
     - 145.1
     - 122.0
   * - tt_025C_1v80
     - A to Y fall
     - 59.8
     - 42.2
   * - tt_025C_1v80
     - B to Y rise
     - 165.0
     - 121.7
   * - tt_025C_1v80
     - B to Y fall
     - 67.7
     - 44.5
   * - tt_025C_1v80
     - leakage
     - 2.98 pW
     - --
   * - ss_100C_1v60
     - A to Y rise
     - 193.5
     - 174.9
   * - ss_100C_1v60
     - A to Y fall
     - 84.2
     - 48.9
   * - ss_100C_1v60
     - B to Y rise
     - 225.4
     - 175.0
   * - ss_100C_1v60
     - B to Y fall
     - 92.6
     - 51.9
   * - ss_100C_1v60
     - leakage
     - 8.85 pW
     - --
   * - ff_n40C_1v95
     - A to Y rise
     - 122.1
     - 103.2
   * - ff_n40C_1v95
     - A to Y fall
     - 39.6
     - 37.6
   * - ff_n40C_1v95
     - B to Y rise
     - 136.8
     - 101.3
   * - ff_n40C_1v95
     - B to Y fall
     - 46.5
     - 39.9
   * - ff_n40C_1v95
     - leakage
     - 9.58 pW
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
