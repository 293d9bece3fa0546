* response.sp : mode change times of nornand2 after supply ramps

* Gear integration, because the trapezoidal rule rings on the fast edge of Y
* that follows the switch.
.option method=gear

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------

* Each level is held for 500 ns, two and a half times the 200 ns limit, so
* that a slow change is still timed, and the run ends 500 ns after the last
* ramp. benches/response.tcl holds the same times.
vsup   sup  0      pwl(0 1.8  100n 1.8  110n 0.9  610n 0.9  620n 1.8  1.12u 1.8)
vpwr1  sup  vpwr1  dc 0
vpwr2  sup  vpwr2  dc 0

ea     a    0      sup 0  1

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------

* x1 and x2 take A = 1, B = 0; xba1 and xba2 are the same cells with their
* inputs swapped (A = 0, B = 1), which pull X up through the other device.
x1    a 0 0 0 vpwr1 vpwr1 y1   opshift_hd__nornand2_1
x2    a 0 0 0 vpwr2 vpwr2 y2   opshift_hd__nornand2_2
xba1  0 a 0 0 vpwr1 vpwr1 yba1 opshift_hd__nornand2_1
xba2  0 a 0 0 vpwr2 vpwr2 yba2 opshift_hd__nornand2_2

cy1    y1   0 5f
cy2    y2   0 5f
cyba1  yba1 0 5f
cyba2  yba2 0 5f

* ---------------------------------------------------------------------------
* Ramps
* ---------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10p 1.12u 0 0.25n
wrdata response.txt v(sup) v(y1) v(y2) v(yba1) v(yba2)
.endc

.end
