.. opshift_hd__o21ai_1.rst : written by tcl/datasheet.tcl after sign-off

===================
opshift_hd__o21ai_1
===================

1 Function
==========

The cell is an O21AI of drive 1. Its Liberty function is ``Y = (!A1&!A2) | (!B1)``.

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
     - 2.36
   * - A2
     - input
     - 2.45
   * - B1
     - input
     - 2.55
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

The cell is 5 sites wide (2.30 um by 2.72 um), against 4 sites for its kit counterpart sky130_fd_sc_hd__o21ai_1, from ``make layout``. Its drawn area is 6.256 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

The recipe gives B1 a diffusion run of its own beside the A inputs' run, so that every input takes its poly contact and a pin over two met1 tracks in the one row between the strips, clear of the drain wiring. The second run costs one site.

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__o21ai_1.spice). Delays and output slews are taken at the centre of the tables, an input slew of 122.5 ps and a load of 6.35 fF, in the slowest side state. Leakage is the mean over the input states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Arc
     - Delay (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - A1 to Y rise
     - 237.7
     - 204.6
   * - tt_025C_1v80
     - A1 to Y fall
     - 106.7
     - 70.4
   * - tt_025C_1v80
     - A2 to Y rise
     - 222.1
     - 204.6
   * - tt_025C_1v80
     - A2 to Y fall
     - 99.1
     - 64.7
   * - tt_025C_1v80
     - B1 to Y rise
     - 125.2
     - 104.3
   * - tt_025C_1v80
     - B1 to Y fall
     - 102.9
     - 73.7
   * - tt_025C_1v80
     - leakage
     - 1.83 pW
     - --
   * - ss_100C_1v60
     - A1 to Y rise
     - 333.3
     - 294.2
   * - ss_100C_1v60
     - A1 to Y fall
     - 159.9
     - 113.1
   * - ss_100C_1v60
     - A2 to Y rise
     - 307.9
     - 294.2
   * - ss_100C_1v60
     - A2 to Y fall
     - 147.5
     - 102.6
   * - ss_100C_1v60
     - B1 to Y rise
     - 157.9
     - 139.5
   * - ss_100C_1v60
     - B1 to Y fall
     - 147.5
     - 113.0
   * - ss_100C_1v60
     - leakage
     - 7.76 pW
     - --
   * - ff_n40C_1v95
     - A1 to Y rise
     - 194.6
     - 167.6
   * - ff_n40C_1v95
     - A1 to Y fall
     - 76.0
     - 52.6
   * - ff_n40C_1v95
     - A2 to Y rise
     - 182.6
     - 167.5
   * - ff_n40C_1v95
     - A2 to Y fall
     - 70.2
     - 49.3
   * - ff_n40C_1v95
     - B1 to Y rise
     - 110.1
     - 96.1
   * - ff_n40C_1v95
     - B1 to Y fall
     - 74.2
     - 58.9
   * - ff_n40C_1v95
     - leakage
     - 5.94 pW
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
