* sdlatch_glitch.sp : self-destroying latch after a supply drop to a held level

* Gear integration with tight step control, as in benches/glitch.sp, where
* the slow climb of X after a fast drop needs it.
.option method=gear trtol=1 reltol=1e-4

* level is the held supply (V) and drop the length of its ramp from 1.80 V;
* signoff sim --at sets both. The drop starts at 100 ns and the level is held
* for 2 us after it.
.param level=0.9 drop=1n
.csparam drop={drop}

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------

vsup   sup   0  pwl(0 1.8  100n 1.8  {100n+drop} {level}  {2.1u+drop} {level})

* The latches load as in benches/sdlatch_destroy.sp. The kit latch's D rises
* once the supply has settled, as in benches/glitch.sp.
vclose close 0  pwl(0 0  10n 0  10.1n 1)
vflip  flip  0  pwl(0 0  20n 0  20.1n 1)
vstep  step  0  pwl(0 0  {100n+drop} 0  {100.1n+drop} 1)

b0h_d  d0h  0  v = v(sup) * v(flip)
b1h_d  d1h  0  v = v(sup) * (1 - v(flip))
bgate  gate 0  v = v(sup) * v(close)
bkd    kd   0  v = v(sup) * v(step)
ed1    d1   0  sup 0  1

* ---------------------------------------------------------------------------
* Latches
* ---------------------------------------------------------------------------

x0h    d0h  gate 0 sup q0h  opshift_hd__sdlxtn_1
x1h    d1h  gate 0 sup q1h  opshift_hd__sdlxtn_1
x0l    0    0    0 sup q0l  opshift_hd__sdlxtn_1
x1l    d1   0    0 sup q1l  opshift_hd__sdlxtn_1
xdq    kd   0    0 0 sup sup kdq  sky130_fd_sc_hd__dlxtn_1

cq0h   q0h  0  5f
cq1h   q1h  0  5f
cq0l   q0l  0  5f
cq1l   q1l  0  5f
ckdq   kdq  0  5f

* ---------------------------------------------------------------------------
* Drop and hold
* ---------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let stop = 2.1u + drop
tran 10p $&stop 0 2n
wrdata latch_glitch.txt v(sup) v(x0h.qn) v(x0h.qbn) v(x1h.qn) v(x1h.qbn) v(x0l.qn) v(x0l.qbn) v(x1l.qn) v(x1l.qbn) v(kdq)
.endc

.end
