* char_latch_setup.sp : second route to the latch's setup and hold
@MODELS@
.include "@NETLIST@"
.temp 25
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* Shared rails and gate: GATE_N rises over 0.8333 ns (slew 0.5 ns) to its
* midpoint at 4 ns, shutting every racing latch
vdd vdd 0 1.8
vgate gate 0 pwl(0 0 3.583333n 0 4.416667n 1.8)

* Setup: D rises at the setup time before the gate, and 30% short of it
@XSTORE@
vdstore dstore 0 pwl(@STORE@)
cstore qstore 0 0.5f
@XSHORT@
vdshort dshort 0 pwl(@SHORT@)
cshort qshort 0 0.5f

* Hold: D rises at the hold time after the gate, and 30% short of it
@XHOLD@
vdhold dhold 0 pwl(@HOLD@)
chold qhold 0 0.5f
@XEARLY@
vdearly dearly 0 pwl(@EARLY@)
cearly qearly 0 0.5f

.tran 10p 10.1n 0 100p
.meas tran store_final find v(qstore) at=10n
.meas tran short_final find v(qshort) at=10n
.meas tran hold_final find v(qhold) at=10n
.meas tran hold_peak max v(qhold) from=0 to=10n
.meas tran early_final find v(qearly) at=10n
.meas tran early_peak max v(qearly) from=0 to=10n
.end
