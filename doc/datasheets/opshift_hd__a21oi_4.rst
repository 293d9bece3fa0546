.. opshift_hd__a21oi_4.rst : written by tcl/datasheet.tcl after sign-off

===================
opshift_hd__a21oi_4
===================

1 Function
==========

The cell is an A21OI of drive 4. Its Liberty function is ``Y = (!A1&!B1) | (!A2&!B1)``.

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
     - 9.06
   * - A2
     - input
     - 8.85
   * - B1
     - input
     - 9.26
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

The cell is 14 sites wide (6.44 um by 2.72 um), against 13 sites for its kit counterpart sky130_fd_sc_hd__a21oi_4, from ``make layout``. Its drawn area is 17.5168 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

The recipe gives B1 a diffusion run of its own beside the A inputs' run, so that every input takes its poly contact and a pin over two met1 tracks in the one row between the strips, clear of the drain wiring. The second run costs one site.

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__a21oi_4.spice). Delays and output slews are taken at the centre of the tables, an input slew of 122.5 ps and a load of 10.53 fF, in the slowest side state. Leakage is the mean over the input states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Arc
     - Delay (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - A1 to Y rise
     - 146.0
     - 88.9
   * - tt_025C_1v80
     - A1 to Y fall
     - 77.2
     - 50.6
   * - tt_025C_1v80
     - A2 to Y rise
     - 169.2
     - 106.2
   * - tt_025C_1v80
     - A2 to Y fall
     - 77.7
     - 45.1
   * - tt_025C_1v80
     - B1 to Y rise
     - 142.6
     - 106.1
   * - tt_025C_1v80
     - B1 to Y fall
     - 49.9
     - 43.6
   * - tt_025C_1v80
     - leakage
     - 6.04 pW
     - --
   * - ss_100C_1v60
     - A1 to Y rise
     - 198.1
     - 127.6
   * - ss_100C_1v60
     - A1 to Y fall
     - 108.7
     - 67.3
   * - ss_100C_1v60
     - A2 to Y rise
     - 231.4
     - 151.7
   * - ss_100C_1v60
     - A2 to Y fall
     - 114.1
     - 65.8
   * - ss_100C_1v60
     - B1 to Y rise
     - 189.8
     - 151.4
   * - ss_100C_1v60
     - B1 to Y fall
     - 72.7
     - 49.3
   * - ss_100C_1v60
     - leakage
     - 20.4 pW
     - --
   * - ff_n40C_1v95
     - A1 to Y rise
     - 120.8
     - 75.0
   * - ff_n40C_1v95
     - A1 to Y fall
     - 52.7
     - 42.4
   * - ff_n40C_1v95
     - A2 to Y rise
     - 139.6
     - 88.5
   * - ff_n40C_1v95
     - A2 to Y fall
     - 54.1
     - 36.8
   * - ff_n40C_1v95
     - B1 to Y rise
     - 119.7
     - 90.4
   * - ff_n40C_1v95
     - B1 to Y fall
     - 31.1
     - 38.8
   * - ff_n40C_1v95
     - leakage
     - 19.1 pW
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
