.. opshift_hd__o21ai_2.rst : written by tcl/datasheet.tcl after sign-off

===================
opshift_hd__o21ai_2
===================

1 Function
==========

The cell is an O21AI of drive 2. Its Liberty function is ``Y = (!A1&!A2) | (!B1)``.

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
     - 4.55
   * - A2
     - input
     - 4.68
   * - B1
     - input
     - 4.74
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

The cell is 8 sites wide (3.68 um by 2.72 um), against 7 sites for its kit counterpart sky130_fd_sc_hd__o21ai_2, from ``make layout``. Its drawn area is 10.0096 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

The recipe gives B1 a diffusion run of its own beside the A inputs' run, so that every input takes its poly contact and a pin over two met1 tracks in the one row between the strips, clear of the drain wiring. The second run costs one site.

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__o21ai_2.spice). Delays and output slews are taken at the centre of the tables, an input slew of 122.5 ps and a load of 8.34 fF, in the slowest side state. Leakage is the mean over the input states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Arc
     - Delay (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - A1 to Y rise
     - 195.9
     - 145.4
   * - tt_025C_1v80
     - A1 to Y fall
     - 90.4
     - 53.1
   * - tt_025C_1v80
     - A2 to Y rise
     - 176.6
     - 145.3
   * - tt_025C_1v80
     - A2 to Y fall
     - 81.4
     - 47.6
   * - tt_025C_1v80
     - B1 to Y rise
     - 104.2
     - 78.8
   * - tt_025C_1v80
     - B1 to Y fall
     - 86.9
     - 58.3
   * - tt_025C_1v80
     - leakage
     - 3.66 pW
     - --
   * - ss_100C_1v60
     - A1 to Y rise
     - 270.7
     - 207.9
   * - ss_100C_1v60
     - A1 to Y fall
     - 133.5
     - 81.4
   * - ss_100C_1v60
     - A2 to Y rise
     - 239.9
     - 207.9
   * - ss_100C_1v60
     - A2 to Y fall
     - 120.1
     - 70.3
   * - ss_100C_1v60
     - B1 to Y rise
     - 128.0
     - 98.2
   * - ss_100C_1v60
     - B1 to Y fall
     - 121.8
     - 82.2
   * - ss_100C_1v60
     - leakage
     - 10.7 pW
     - --
   * - ff_n40C_1v95
     - A1 to Y rise
     - 161.3
     - 119.9
   * - ff_n40C_1v95
     - A1 to Y fall
     - 63.7
     - 42.2
   * - ff_n40C_1v95
     - A2 to Y rise
     - 146.6
     - 120.5
   * - ff_n40C_1v95
     - A2 to Y fall
     - 56.4
     - 38.8
   * - ff_n40C_1v95
     - B1 to Y rise
     - 91.0
     - 76.0
   * - ff_n40C_1v95
     - B1 to Y fall
     - 60.9
     - 48.5
   * - ff_n40C_1v95
     - leakage
     - 11.9 pW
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
