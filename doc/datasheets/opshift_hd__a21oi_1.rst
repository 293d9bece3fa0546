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
     - 2.45
   * - A2
     - input
     - 2.34
   * - B1
     - input
     - 2.53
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

The cell is 5 sites wide (2.30 um by 2.72 um), against 4 sites for its kit counterpart sky130_fd_sc_hd__a21oi_1, from ``make layout``. Its drawn area is 6.256 um2, from the lvs check of ``signoff run signoff/opshift_hd.toml``.

The recipe gives B1 a diffusion run of its own beside the A inputs' run, so that every input takes its poly contact and a pin over two met1 tracks in the one row between the strips, clear of the drain wiring. The second run costs one site.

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
     - 213.4
     - 172.2
   * - tt_025C_1v80
     - A1 to Y fall
     - 103.9
     - 74.6
   * - tt_025C_1v80
     - A2 to Y rise
     - 234.8
     - 189.5
   * - tt_025C_1v80
     - A2 to Y fall
     - 103.0
     - 72.0
   * - tt_025C_1v80
     - B1 to Y rise
     - 203.3
     - 189.3
   * - tt_025C_1v80
     - B1 to Y fall
     - 72.4
     - 55.5
   * - tt_025C_1v80
     - leakage
     - 1.51 pW
     - --
   * - ss_100C_1v60
     - A1 to Y rise
     - 297.7
     - 248.6
   * - ss_100C_1v60
     - A1 to Y fall
     - 149.5
     - 115.0
   * - ss_100C_1v60
     - A2 to Y rise
     - 327.9
     - 272.3
   * - ss_100C_1v60
     - A2 to Y fall
     - 153.7
     - 115.3
   * - ss_100C_1v60
     - B1 to Y rise
     - 280.2
     - 272.3
   * - ss_100C_1v60
     - B1 to Y fall
     - 98.8
     - 68.3
   * - ss_100C_1v60
     - leakage
     - 7.94 pW
     - --
   * - ff_n40C_1v95
     - A1 to Y rise
     - 174.6
     - 140.8
   * - ff_n40C_1v95
     - A1 to Y fall
     - 74.8
     - 59.5
   * - ff_n40C_1v95
     - A2 to Y rise
     - 192.0
     - 155.4
   * - ff_n40C_1v95
     - A2 to Y fall
     - 73.6
     - 53.6
   * - ff_n40C_1v95
     - B1 to Y rise
     - 167.8
     - 154.9
   * - ff_n40C_1v95
     - B1 to Y fall
     - 50.5
     - 49.2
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
