.. opshift_hd__a21oi_2.rst : written by tcl/datasheet.tcl after sign-off

===================
opshift_hd__a21oi_2
===================

1 Function
==========

The cell is an A21OI of drive 2. Its Liberty function is ``Y = (!A1&!B1) | (!A2&!B1)``.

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
     - 4.68
   * - A2
     - input
     - 4.53
   * - B1
     - input
     - 4.73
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

The cell is 8 sites wide (3.68 um by 2.72 um), against 7 sites for its kit counterpart sky130_fd_sc_hd__a21oi_2, from ``make layout``. Its drawn area is 10.0096 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

The recipe gives B1 a diffusion run of its own beside the A inputs' run, so that every input takes its poly contact and a pin over two met1 tracks in the one row between the strips, clear of the drain wiring. The second run costs one site.

4 Timing and power
==================

The figures below come from ``make lib`` (char/characterise.tcl on build/extracted/opshift_hd__a21oi_2.spice). Delays and output slews are taken at the centre of the tables, an input slew of 122.5 ps and a load of 8.01 fF, in the slowest side state. Leakage is the mean over the input states.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 20

   * - Corner
     - Arc
     - Delay (ps)
     - Slew (ps)
   * - tt_025C_1v80
     - A1 to Y rise
     - 170.7
     - 118.3
   * - tt_025C_1v80
     - A1 to Y fall
     - 87.7
     - 58.9
   * - tt_025C_1v80
     - A2 to Y rise
     - 194.9
     - 136.9
   * - tt_025C_1v80
     - A2 to Y fall
     - 88.0
     - 54.4
   * - tt_025C_1v80
     - B1 to Y rise
     - 165.3
     - 136.2
   * - tt_025C_1v80
     - B1 to Y fall
     - 58.8
     - 48.5
   * - tt_025C_1v80
     - leakage
     - 3.02 pW
     - --
   * - ss_100C_1v60
     - A1 to Y rise
     - 234.2
     - 169.9
   * - ss_100C_1v60
     - A1 to Y fall
     - 123.3
     - 83.7
   * - ss_100C_1v60
     - A2 to Y rise
     - 268.8
     - 195.6
   * - ss_100C_1v60
     - A2 to Y fall
     - 129.5
     - 83.1
   * - ss_100C_1v60
     - B1 to Y rise
     - 223.3
     - 195.5
   * - ss_100C_1v60
     - B1 to Y fall
     - 82.9
     - 55.6
   * - ss_100C_1v60
     - leakage
     - 11 pW
     - --
   * - ff_n40C_1v95
     - A1 to Y rise
     - 140.8
     - 98.1
   * - ff_n40C_1v95
     - A1 to Y fall
     - 61.6
     - 49.0
   * - ff_n40C_1v95
     - A2 to Y rise
     - 160.3
     - 113.1
   * - ff_n40C_1v95
     - A2 to Y fall
     - 62.2
     - 43.0
   * - ff_n40C_1v95
     - B1 to Y rise
     - 137.8
     - 113.8
   * - ff_n40C_1v95
     - B1 to Y fall
     - 38.9
     - 43.2
   * - ff_n40C_1v95
     - leakage
     - 9.57 pW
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
