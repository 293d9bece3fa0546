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
* vgrid, which drives nothing but its resistor, puts a time point every
* 0.25 ns over the 20 ns after the start of each ramp, where the gate and
* its buffer switch, so that the rest of each hold may take steps of up to
* 5 ns. Against a run with steps of at most 0.05 ns throughout, the six
* times of one extracted mismatch sample at ss -40 C moved by 0.016 ns at
* most, against 0.072 ns for steps of at most 0.25 ns throughout, in 2.9 s
* of run time against 7.4 s. In the slowest of the 300 samples of make
* spread, whose swapped copy of X1 takes 9.21 ns on 0.05 ns steps, it took
* 10.43 ns, against 14.72 ns on 0.25 ns steps. A change that comes later
* is timed on the longer steps: in the slow state of the asymmetric test
* cells (tests/benches.test) Y crossed 0.63 ns earlier, at 284.76 ns.
vgrid  grid 0      pwl(0 0
+ 100n 0  100.25n 1  100.5n 0  100.75n 1  101n 0  101.25n 1  101.5n 0  101.75n 1
+ 102n 0  102.25n 1  102.5n 0  102.75n 1  103n 0  103.25n 1  103.5n 0  103.75n 1
+ 104n 0  104.25n 1  104.5n 0  104.75n 1  105n 0  105.25n 1  105.5n 0  105.75n 1
+ 106n 0  106.25n 1  106.5n 0  106.75n 1  107n 0  107.25n 1  107.5n 0  107.75n 1
+ 108n 0  108.25n 1  108.5n 0  108.75n 1  109n 0  109.25n 1  109.5n 0  109.75n 1
+ 110n 0  110.25n 1  110.5n 0  110.75n 1  111n 0  111.25n 1  111.5n 0  111.75n 1
+ 112n 0  112.25n 1  112.5n 0  112.75n 1  113n 0  113.25n 1  113.5n 0  113.75n 1
+ 114n 0  114.25n 1  114.5n 0  114.75n 1  115n 0  115.25n 1  115.5n 0  115.75n 1
+ 116n 0  116.25n 1  116.5n 0  116.75n 1  117n 0  117.25n 1  117.5n 0  117.75n 1
+ 118n 0  118.25n 1  118.5n 0  118.75n 1  119n 0  119.25n 1  119.5n 0  119.75n 1
+ 120n 0  610n 1  610.25n 0  610.5n 1  610.75n 0  611n 1  611.25n 0  611.5n 1
+ 611.75n 0  612n 1  612.25n 0  612.5n 1  612.75n 0  613n 1  613.25n 0  613.5n 1
+ 613.75n 0  614n 1  614.25n 0  614.5n 1  614.75n 0  615n 1  615.25n 0  615.5n 1
+ 615.75n 0  616n 1  616.25n 0  616.5n 1  616.75n 0  617n 1  617.25n 0  617.5n 1
+ 617.75n 0  618n 1  618.25n 0  618.5n 1  618.75n 0  619n 1  619.25n 0  619.5n 1
+ 619.75n 0  620n 1  620.25n 0  620.5n 1  620.75n 0  621n 1  621.25n 0  621.5n 1
+ 621.75n 0  622n 1  622.25n 0  622.5n 1  622.75n 0  623n 1  623.25n 0  623.5n 1
+ 623.75n 0  624n 1  624.25n 0  624.5n 1  624.75n 0  625n 1  625.25n 0  625.5n 1
+ 625.75n 0  626n 1  626.25n 0  626.5n 1  626.75n 0  627n 1  627.25n 0  627.5n 1
+ 627.75n 0  628n 1  628.25n 0  628.5n 1  628.75n 0  629n 1  629.25n 0  629.5n 1
+ 629.75n 0  630n 1)
rgrid  grid 0      1k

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

tran 10p 1.12u 0 5n
wrdata response.txt v(sup) v(y1) v(y2) v(yba1) v(yba2)
.endc

.end
