* sdlatch_store.sp : self-destroying latch holding 0 and 1 while D toggles

.option method=gear

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------

* The supply is {vdd} throughout. Both latches load while GATE_N is low,
* close at 10 ns and hold from 30 ns to 1.03 us while D toggles every
* 50 ns. benches/sdlatch.tcl reads the same times.
vsup   sup   0  {vdd}

vclose close 0  pwl(0 0  10n 0  10.1n 1)
vtoggle toggle 0 pulse(0 1 20n 0.1n 0.1n 49.9n 100n)

b0_d   d0   0  v = v(sup) * v(toggle)
b1_d   d1   0  v = v(sup) * (1 - v(toggle))
bgate  gate 0  v = v(sup) * v(close)

* ---------------------------------------------------------------------------
* Latches
* ---------------------------------------------------------------------------

x0     d0 gate 0 sup q0  opshift_hd__sdlxtn_1
x1     d1 gate 0 sup q1  opshift_hd__sdlxtn_1

cq0    q0  0  5f
cq1    q1  0  5f

* ---------------------------------------------------------------------------
* Hold
* ---------------------------------------------------------------------------

* Steps of up to 5 ns: on one mismatch sample at ss -40 C and 1.62 V every
* figure was the same as on steps of up to 2 ns, in 1.5 s of run time
* against 1.9 s.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10p 1.03u 0 5n
wrdata store.txt v(sup) v(q0) v(q1) v(x0.qn) v(x0.qbn) v(x1.qn) v(x1.qbn) v(x0.ao_x) v(x1.ao_x)
.endc

.end
