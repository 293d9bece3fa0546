* sdlatch_destroy.sp : self-destroying latch after a supply ramp to 0.90 V

.option method=gear

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------

* Each latch is loaded while GATE_N is low and the opaque ones close at
* 10 ns. Those marked h see D change to the other value at 20 ns, and those
* marked e keep D at the stored value. The supply falls from 1.80 V to
* 0.90 V from 30 ns to 40 ns. benches/sdlatch.tcl reads the same times.
vsup   sup   0  pwl(0 1.8  30n 1.8  40n 0.9  250n 0.9)

* unit steps that scale with the supply
vclose close 0  pwl(0 0  10n 0  10.1n 1)
vflip  flip  0  pwl(0 0  20n 0  20.1n 1)

b0h_d  d0h  0  v = v(sup) * v(flip)
b1h_d  d1h  0  v = v(sup) * (1 - v(flip))
bgate  gate 0  v = v(sup) * v(close)
ed1    d1   0  sup 0  1

* one supply source a latch, for its static current
vp0h   sup  p0h  dc 0
vp1h   sup  p1h  dc 0
vp0l   sup  p0l  dc 0
vp1l   sup  p1l  dc 0

* ---------------------------------------------------------------------------
* Latches
* ---------------------------------------------------------------------------

* x0h, x1h, x0e and x1e hold 0 and 1 with GATE_N frozen high; x0l and x1l
* are transparent with GATE_N frozen low and D at 0 and 1.
x0h    d0h  gate 0 p0h q0h  opshift_hd__sdlxtn_1
x1h    d1h  gate 0 p1h q1h  opshift_hd__sdlxtn_1
x0e    0    gate 0 sup q0e  opshift_hd__sdlxtn_1
x1e    d1   gate 0 sup q1e  opshift_hd__sdlxtn_1
x0l    0    0    0 p0l q0l  opshift_hd__sdlxtn_1
x1l    d1   0    0 p1l q1l  opshift_hd__sdlxtn_1

cq0h   q0h  0  5f
cq1h   q1h  0  5f
cq0e   q0e  0  5f
cq1e   q1e  0  5f
cq0l   q0l  0  5f
cq1l   q1l  0  5f

* ---------------------------------------------------------------------------
* Ramp
* ---------------------------------------------------------------------------

* Steps of up to 10 ns: on one mismatch sample at ss -40 C every figure
* was the same as on steps of up to 5 ns (t_destroy 5.569 ns), in 1.4 s of
* run time against 1.8 s, most of it the set-up of the mismatch models.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10p 250n 0 10n
wrdata destroy.txt v(sup) v(x0h.qn) v(x0h.qbn) v(x1h.qn) v(x1h.qbn) v(x0e.qn) v(x0e.qbn) v(x1e.qn) v(x1e.qbn) v(x0l.qn) v(x0l.qbn) v(x1l.qn) v(x1l.qbn) i(vp0h) i(vp1h)
.endc

.end
