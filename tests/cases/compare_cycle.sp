* compare_cycle.sp : supply energy of one output cycle, integrated
.lib "@MODELS@" tt
.include "@KIT@"
.include "@OURS@"
.temp 25
.option klu method=gear reltol=1e-4 chgtol=1e-16

* ---------------------------------------------------------------------------
* sky130_fd_sc_hd__nand2_1, A toggling with B high
* ---------------------------------------------------------------------------

* A ramps over 83.333 ps (50 ps from 20% to 80%) at 1 ns and back at 4.083 ns
xkit kit_a kit_b 0 0 kit_vpb kit_vpwr kit_y sky130_fd_sc_hd__nand2_1
vkit_vpwr kit_vpwr 0 1.8
vkit_vpb kit_vpb 0 1.8
vkit_a kit_a 0 pulse(0 1.8 1n 83.333p 83.333p 3n 20n)
vkit_b kit_b 0 1.8
ckit_y kit_y 0 @KITLOAD@

* ---------------------------------------------------------------------------
* opshift_hd__nornand2_1, A toggling with B low
* ---------------------------------------------------------------------------

xours ours_a ours_b 0 0 ours_vpb ours_vpwr ours_y opshift_hd__nornand2_1
vours_vpwr ours_vpwr 0 1.8
vours_vpb ours_vpb 0 1.8
vours_a ours_a 0 pulse(0 1.8 1n 83.333p 83.333p 3n 20n)
vours_b ours_b 0 0
cours_y ours_y 0 @OURLOAD@

* Supply charge over the cycle, and the static current of each state once settled
.meas tran kit_q_vpwr integ i(vkit_vpwr) from=0.5n to=7.5n
.meas tran kit_q_vpb integ i(vkit_vpb) from=0.5n to=7.5n
.meas tran kit_low_vpwr find i(vkit_vpwr) at=0.95n
.meas tran kit_low_vpb find i(vkit_vpb) at=0.95n
.meas tran kit_high_vpwr find i(vkit_vpwr) at=4.0n
.meas tran kit_high_vpb find i(vkit_vpb) at=4.0n
.meas tran kit_end_vpwr find i(vkit_vpwr) at=7.5n
.meas tran kit_end_vpb find i(vkit_vpb) at=7.5n
.meas tran ours_q_vpwr integ i(vours_vpwr) from=0.5n to=7.5n
.meas tran ours_q_vpb integ i(vours_vpb) from=0.5n to=7.5n
.meas tran ours_low_vpwr find i(vours_vpwr) at=0.95n
.meas tran ours_low_vpb find i(vours_vpb) at=0.95n
.meas tran ours_high_vpwr find i(vours_vpwr) at=4.0n
.meas tran ours_high_vpb find i(vours_vpb) at=4.0n
.meas tran ours_end_vpwr find i(vours_vpwr) at=7.5n
.meas tran ours_end_vpb find i(vours_vpb) at=7.5n
.meas tran kit_y_driven find v(kit_y) at=4.0n
.meas tran ours_y_driven find v(ours_y) at=4.0n

.tran 1p 7.5n 0 2p
.end
