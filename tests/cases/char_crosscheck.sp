* char_crosscheck.sp : second route to delay, slew, charge and leakage
.lib "@MODELS@" tt
.include "@NAND2@"
.include "@NOR2@"
.temp 25
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 gmin=1e-15

* Shared rails
vdd vdd 0 1.8

* ---------------------------------------------------------------------------
* opshift_hd__nand2_1
* ---------------------------------------------------------------------------

* Delay and slew at slew 0.122474 ns (full ramp 0.204123 ns), load 9.12787 fF
xnand2d nand2_a vdd 0 0 vdd vdd nand2_y opshift_hd__nand2_1
vnand2_a nand2_a 0 pulse(0 1.8 1n 0.2041233n 0.2041233n 4n 20n)
cnand2_y nand2_y 0 9.12787f

* Input charge at slew 0.01 ns, load 0.5 fF
xnand2c nand2_ca vdd 0 0 vdd vdd nand2_cy opshift_hd__nand2_1
vnand2_ca nand2_ca 0 pulse(0 1.8 1n 16.66667p 16.66667p 4n 20n)
cnand2_cy nand2_cy 0 0.5f

* Leakage with A and B high, wells tied to their rails
xnand2l nand2_la nand2_lb 0 0 nand2_lp nand2_lp nand2_ly opshift_hd__nand2_1
vnand2_lp nand2_lp 0 1.8
vnand2_la nand2_la 0 1.8
vnand2_lb nand2_lb 0 1.8

.meas tran nand2_fall_delay trig v(nand2_a) val=0.9 rise=1 targ v(nand2_y) val=0.9 fall=1
.meas tran nand2_fall_slew trig v(nand2_y) val=1.44 fall=1 targ v(nand2_y) val=0.36 fall=1
.meas tran nand2_rise_delay trig v(nand2_a) val=0.9 fall=1 targ v(nand2_y) val=0.9 rise=1
.meas tran nand2_rise_slew trig v(nand2_y) val=0.36 rise=1 targ v(nand2_y) val=1.44 rise=1
.meas tran nand2_charge_rise integ i(vnand2_ca) from=0.9n to=4.9n
.meas tran nand2_charge_fall integ i(vnand2_ca) from=4.9n to=9.9n
.meas tran nand2_leak_supply find i(vnand2_lp) at=9.9n
.meas tran nand2_leak_a find i(vnand2_la) at=9.9n
.meas tran nand2_leak_b find i(vnand2_lb) at=9.9n

* ---------------------------------------------------------------------------
* opshift_hd__nor2_1
* ---------------------------------------------------------------------------

* Delay and slew at slew 0.122474 ns, load 6.56009 fF
xnor2d nor2_a 0 0 0 vdd vdd nor2_y opshift_hd__nor2_1
vnor2_a nor2_a 0 pulse(0 1.8 1n 0.2041233n 0.2041233n 4n 20n)
cnor2_y nor2_y 0 6.56009f

* Input charge at slew 0.01 ns, load 0.5 fF
xnor2c nor2_ca 0 0 0 vdd vdd nor2_cy opshift_hd__nor2_1
vnor2_ca nor2_ca 0 pulse(0 1.8 1n 16.66667p 16.66667p 4n 20n)
cnor2_cy nor2_cy 0 0.5f

* Leakage with A and B low
xnor2l nor2_la nor2_lb 0 0 nor2_lp nor2_lp nor2_ly opshift_hd__nor2_1
vnor2_lp nor2_lp 0 1.8
vnor2_la nor2_la 0 0
vnor2_lb nor2_lb 0 0

.meas tran nor2_fall_delay trig v(nor2_a) val=0.9 rise=1 targ v(nor2_y) val=0.9 fall=1
.meas tran nor2_fall_slew trig v(nor2_y) val=1.44 fall=1 targ v(nor2_y) val=0.36 fall=1
.meas tran nor2_rise_delay trig v(nor2_a) val=0.9 fall=1 targ v(nor2_y) val=0.9 rise=1
.meas tran nor2_rise_slew trig v(nor2_y) val=0.36 rise=1 targ v(nor2_y) val=1.44 rise=1
.meas tran nor2_charge_rise integ i(vnor2_ca) from=0.9n to=4.9n
.meas tran nor2_charge_fall integ i(vnor2_ca) from=4.9n to=9.9n
.meas tran nor2_leak_supply find i(vnor2_lp) at=9.9n
.meas tran nor2_leak_a find i(vnor2_la) at=9.9n
.meas tran nor2_leak_b find i(vnor2_lb) at=9.9n

.tran 1p 10n 0 5p
.end
