* compare_latch_delay.sp : D to Q delay of the open kit latch, timed in one plain transient
@MODELS@
.include "@KIT@"
.temp 25
.option klu method=gear reltol=1e-4 chgtol=1e-16

* GATE_N held low keeps the latch open. D ramps over 83.333 ps (50 ps from
* 20% to 80%) at 1 ns and back at 4.083 ns.
@XKIT@
vdd vdd 0 1.8
vgate_n gate_n 0 0
vd d 0 pulse(0 1.8 1n 83.333p 83.333p 3n 20n)
cq q 0 @LOAD@

.meas tran rise trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=1
.meas tran fall trig v(d) val=0.9 fall=1 targ v(q) val=0.9 fall=1
.meas tran high find v(q) at=4.0n
.meas tran low find v(q) at=7.5n

.tran 1p 7.5n 0 1p
.end
