* sdlatch_drop.sp : self-destroying latch held at a deep supply drop

.option method=gear

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------

* Each latch is loaded while GATE_N is low and the opaque ones close at
* 10 ns. Those marked f see D change to the other value at 20 ns, and those
* marked e keep D at the stored value. The supply falls from 1.80 V to
* {drop} from 30 ns to 40 ns and is held there for 2 us. benches/sdlatch.tcl
* reads the same times.
vsup   sup   0  pwl(0 1.8  30n 1.8  40n {drop}  2.04u {drop})

* unit steps that scale with the supply
vclose close 0  pwl(0 0  10n 0  10.1n 1)
vflip  flip  0  pwl(0 0  20n 0  20.1n 1)

b0f_d  d0f  0  v = v(sup) * v(flip)
b1f_d  d1f  0  v = v(sup) * (1 - v(flip))
bgate  gate 0  v = v(sup) * v(close)
ed1    d1   0  sup 0  1

* ---------------------------------------------------------------------------
* Latches
* ---------------------------------------------------------------------------

* x0f, x1f, x0e and x1e hold 0 and 1 with GATE_N frozen high. Transparent
* latches are left to the destroy bench, because their internal gate signal
* is already low and their gating gates need only turn NAND.
x0f    d0f  gate 0 sup q0f  opshift_hd__sdlxtn_1
x1f    d1f  gate 0 sup q1f  opshift_hd__sdlxtn_1
x0e    0    gate 0 sup q0e  opshift_hd__sdlxtn_1
x1e    d1   gate 0 sup q1e  opshift_hd__sdlxtn_1

cq0f   q0f  0  5f
cq1f   q1f  0  5f
cq0e   q0e  0  5f
cq1e   q1e  0  5f

* ---------------------------------------------------------------------------
* Hold
* ---------------------------------------------------------------------------

* Steps stay at 0.2 ns over the whole hold, because longer ones make a
* latch that crawls to ground in the cold look slower still.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.1n 2.04u 0 0.2n
wrdata drop.txt v(sup) v(x0f.qn) v(x0f.qbn) v(x1f.qn) v(x1f.qbn) v(x0e.qn) v(x0e.qbn) v(x1e.qn) v(x1e.qbn)
.endc

.end
