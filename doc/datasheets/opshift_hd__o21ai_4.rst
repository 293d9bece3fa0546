.. opshift_hd__o21ai_4.rst : written by tcl/datasheet.tcl after sign-off

===================
opshift_hd__o21ai_4
===================

1 Function
==========

The cell is an O21AI of drive 4. Its Liberty function is ``Y = (!A1&!A2) | (!B1)``.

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
     - 8.88
   * - A2
     - input
     - 9.05
   * - B1
     - input
     - 9.28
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

The cell is 14 sites wide (6.44 um by 2.72 um), against 13 sites for its kit counterpart sky130_fd_sc_hd__o21ai_4, from ``make layout``. Its drawn area is 17.5168 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

The recipe gives B1 a diffusion run of its own beside the A inputs' run, so that every input takes its poly contact and a pin over two met1 tracks in the one row between the strips, clear of the drain wiring. The second run costs one site.

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__o21ai_4.spice). Delays and output slews are taken at the centre of the tables, an input slew of 122.5 ps and a load of 10.59 fF, in the slowest side state. Leakage is the mean over the input states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Arc
     - Delay (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - A1 to Y rise
     - 167.9
     - 111.0
   * - tt_025C_1v80
     - A1 to Y fall
     - 79.2
     - 43.3
   * - tt_025C_1v80
     - A2 to Y rise
     - 149.9
     - 111.0
   * - tt_025C_1v80
     - A2 to Y fall
     - 69.7
     - 38.2
   * - tt_025C_1v80
     - B1 to Y rise
     - 91.4
     - 64.5
   * - tt_025C_1v80
     - B1 to Y fall
     - 75.9
     - 49.3
   * - tt_025C_1v80
     - leakage
     - 7.33 pW
     - --
   * - ss_100C_1v60
     - A1 to Y rise
     - 229.6
     - 158.6
   * - ss_100C_1v60
     - A1 to Y fall
     - 116.7
     - 62.9
   * - ss_100C_1v60
     - A2 to Y rise
     - 200.5
     - 158.5
   * - ss_100C_1v60
     - A2 to Y fall
     - 103.8
     - 53.0
   * - ss_100C_1v60
     - B1 to Y rise
     - 111.7
     - 76.2
   * - ss_100C_1v60
     - B1 to Y fall
     - 107.0
     - 64.9
   * - ss_100C_1v60
     - leakage
     - 20.1 pW
     - --
   * - ff_n40C_1v95
     - A1 to Y rise
     - 138.9
     - 92.5
   * - ff_n40C_1v95
     - A1 to Y fall
     - 54.9
     - 35.7
   * - ff_n40C_1v95
     - A2 to Y rise
     - 125.4
     - 94.1
   * - ff_n40C_1v95
     - A2 to Y fall
     - 46.8
     - 32.5
   * - ff_n40C_1v95
     - B1 to Y rise
     - 78.1
     - 64.4
   * - ff_n40C_1v95
     - B1 to Y fall
     - 51.6
     - 41.2
   * - ff_n40C_1v95
     - leakage
     - 23.8 pW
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
