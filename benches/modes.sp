* modes.sp : switch voltages, logic levels and supply currents of nornand2

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------

* Gear integration, which stays damped at steps far longer than the cells'
* time constants.
.option method=gear

* The supply holds 1.80 V for 1 ms and then falls to 0.70 V at 1 mV/ms, so
* slowly that every node has settled at each 2 mV step. Against a DC sweep
* of the same steps, over the 15 nominal points and the 100 tt mismatch
* samples of signoff run signoff/nornand.toml, the switch voltages moved by
* 0.26 mV at most and every other figure agreed to its printed digits; a
* run took a fifth of the time, as a DC sweep point took about 16 Newton
* iterations and a ramp step 2.

* A zero-volt source in series with the supply of each cell reads the current
* of that cell alone.
vsup   sup  0      pwl(0 1.8  1m 1.8  1.101 0.7)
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

* Each run is interpolated onto the 2 ms grid of the ramp (linearize), so
* that it gives the supply at every 2 mV from 1.80 V down to 0.70 V.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The inputs are changed with alter rather than given to four copies of each
* cell, so that every vector sees the same mismatch sample of a cell.

* With A = B and no fight, Y rests at its rail in both modes, so those two
* vectors take steps of up to 10 ms and are read on the same 2 ms grid. In
* five sign-off runs (the nominal ss -40 C point and mismatch samples at ss
* -40 C, ff -40 C and ss 100 C) every printed figure was unchanged against
* steps of 2 ms, and a run took about a quarter less time.

* A = 0, B = 0
tran 2m 1.101 1m 10m
linearize
wrdata modes_00.txt v(sup) v(y1) v(y2) i(vpwr1) i(vpwr2)

* A = 0, B = 1
alter eb gain=1
tran 2m 1.101 1m 2m
linearize
wrdata modes_01.txt v(sup) v(y1) v(y2) i(vpwr1) i(vpwr2)

* A = 1, B = 0
alter ea gain=1
alter eb gain=0
tran 2m 1.101 1m 2m
linearize
wrdata modes_10.txt v(sup) v(y1) v(y2) i(vpwr1) i(vpwr2)

* A = 1, B = 1
alter eb gain=1
tran 2m 1.101 1m 10m
linearize
wrdata modes_11.txt v(sup) v(y1) v(y2) i(vpwr1) i(vpwr2)
.endc

.end
