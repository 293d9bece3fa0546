* glitch.sp : nornand2 and kit cells after a supply drop to a low level

* Gear integration, because the trapezoidal rule rings on the fast edge of Y
* that follows the switch. After a fast drop X climbs for hundreds of ns
* against NM2, and that slow climb is sensitive to the step control. On the
* nominal X1 at ss -40 C after a 1 ns drop to 0.90 V, the default tolerances
* gave 390.1 ns on steps of up to 2 ns and 338.9 ns on steps of at most
* 0.025 ns. trtol=1 with reltol=1e-4 gives 338.3 ns on steps of up to 2 ns,
* in 8 s against 175 s, and 339.3 ns on steps of at most 0.05 ns. With these
* options the times of the drops of 1 ns to 0.80 V, 10 ns to 0.90 V, 100 ns
* to 0.80 V and 1 us to 0.90 V moved by 2.0 ns at most between the two step
* limits.
.option method=gear trtol=1 reltol=1e-4

* level is the held supply (V) and drop the length of its ramp from 1.80 V;
* signoff sim --at sets both. The drop starts at 100 ns and the level is held
* for 2 us after it, where benches/glitch.tcl looks.
.param level=0.9 drop=1n
.csparam drop={drop}

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------

vsup   sup   0  pwl(0 1.8  100n 1.8  {100n+drop} {level}  {2.1u+drop} {level})

* The kit cells' inputs switch once the supply has reached its level, in
* 0.1 ns, so that they give the kit's own delay at the held supply. The
* sources below are unit steps that scale with the supply. The enable-path
* latch closes at 20 ns, before its D rises at 40 ns, so that it holds Q = 0
* until GATE_N falls.
vstep  step  0  pwl(0 0  {100n+drop} 0  {100.1n+drop} 1)
vclose close 0  pwl(0 0  20n 0  20.1n 1  {100n+drop} 1  {100.1n+drop} 0)
vdata  data  0  pwl(0 0  40n 0  40.1n 1)

ea     a     0  sup 0  1
binv   kin   0  v = v(sup) * (1 - v(step))
bd     kd    0  v = v(sup) * v(step)
bgate  kgate 0  v = v(sup) * v(close)
bdata  kdata 0  v = v(sup) * v(data)

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------

* x1 and x2 take A = 1, B = 0; xba1 and xba2 are the same cells with their
* inputs swapped (A = 0, B = 1).
x1     a 0 0 0 sup sup y1    opshift_hd__nornand2_1
x2     a 0 0 0 sup sup y2    opshift_hd__nornand2_2
xba1   0 a 0 0 sup sup yba1  opshift_hd__nornand2_1
xba2   0 a 0 0 sup sup yba2  opshift_hd__nornand2_2

* xinv rises with its input falling, xdq is transparent while D rises and
* xgq opens on GATE_N falling with D = 1 and Q = 0 stored.
xinv   kin 0 0 sup sup kinv            sky130_fd_sc_hd__inv_1
xdq    kd 0 0 0 sup sup kdq            sky130_fd_sc_hd__dlxtn_1
xgq    kdata kgate 0 0 sup sup kgq     sky130_fd_sc_hd__dlxtn_1

cy1    y1    0  5f
cy2    y2    0  5f
cyba1  yba1  0  5f
cyba2  yba2  0  5f
ckinv  kinv  0  5f
ckdq   kdq   0  5f
ckgq   kgq   0  5f

* ---------------------------------------------------------------------------
* Drop and hold
* ---------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let stop = 2.1u + drop
tran 10p $&stop 0 2n
wrdata glitch.txt v(sup) v(y1) v(y2) v(yba1) v(yba2) v(x1.x) v(x2.x) v(x1.g) v(x2.g) v(kinv) v(kdq) v(kgq)
.endc

.end
