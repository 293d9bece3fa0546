* modes.sp : switch voltages, logic levels and supply currents of nornand2

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------

* A zero-volt source in series with the supply of each cell reads the current
* of that cell alone.
vsup   sup  0      dc 1.8
vpwr1  sup  vpwr1  dc 0
vpwr2  sup  vpwr2  dc 0

ea     a    0      sup 0  0
eb     b    0      sup 0  0

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------

x1  a b 0 0 vpwr1 vpwr1 y1 opshift_hd__nornand2_1
x2  a b 0 0 vpwr2 vpwr2 y2 opshift_hd__nornand2_2

* ---------------------------------------------------------------------------
* Sweeps
* ---------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The inputs are changed with alter rather than given to four copies of each
* cell, so that every vector sees the same mismatch sample of a cell.

* A = 0, B = 0
dc vsup 1.8 0.7 -0.002
wrdata modes_00.txt v(sup) v(y1) v(y2) i(vpwr1) i(vpwr2)

* A = 0, B = 1
alter eb gain=1
dc vsup 1.8 0.7 -0.002
wrdata modes_01.txt v(sup) v(y1) v(y2) i(vpwr1) i(vpwr2)

* A = 1, B = 0
alter ea gain=1
alter eb gain=0
dc vsup 1.8 0.7 -0.002
wrdata modes_10.txt v(sup) v(y1) v(y2) i(vpwr1) i(vpwr2)

* A = 1, B = 1
alter eb gain=1
dc vsup 1.8 0.7 -0.002
wrdata modes_11.txt v(sup) v(y1) v(y2) i(vpwr1) i(vpwr2)
.endc

.end
