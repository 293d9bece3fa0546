.. opshift_hd__nor2_1.rst : written by tcl/datasheet.tcl after sign-off

==================
opshift_hd__nor2_1
==================

1 Function
==========

The cell is a NOR2 of drive 1. Its Liberty function is ``Y = (!A&!B)``.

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
     - 2.53
   * - B
     - input
     - 2.47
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

The cell is 3 sites wide (1.38 um by 2.72 um), against 3 sites for its kit counterpart sky130_fd_sc_hd__nor2_1, from ``make layout``. Its drawn area is 3.7536 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__nor2_1.spice). Delays and output slews are taken at the centre of the tables, an input slew of 122.5 ps and a load of 6.56 fF, in the slowest side state. Leakage is the mean over the input states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Arc
     - Delay (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - A to Y rise
     - 188.1
     - 177.7
   * - tt_025C_1v80
     - A to Y fall
     - 73.9
     - 51.1
   * - tt_025C_1v80
     - B to Y rise
     - 202.5
     - 177.8
   * - tt_025C_1v80
     - B to Y fall
     - 79.6
     - 53.0
   * - tt_025C_1v80
     - leakage
     - 1.49 pW
     - --
   * - ss_100C_1v60
     - A to Y rise
     - 256.9
     - 255.7
   * - ss_100C_1v60
     - A to Y fall
     - 100.4
     - 61.8
   * - ss_100C_1v60
     - B to Y rise
     - 280.8
     - 255.7
   * - ss_100C_1v60
     - B to Y fall
     - 106.5
     - 65.7
   * - ss_100C_1v60
     - leakage
     - 5.5 pW
     - --
   * - ff_n40C_1v95
     - A to Y rise
     - 156.6
     - 146.5
   * - ff_n40C_1v95
     - A to Y fall
     - 51.8
     - 45.5
   * - ff_n40C_1v95
     - B to Y rise
     - 167.4
     - 146.1
   * - ff_n40C_1v95
     - B to Y fall
     - 56.9
     - 47.4
   * - ff_n40C_1v95
     - leakage
     - 4.79 pW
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
