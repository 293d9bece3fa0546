* bench_asym_ramp.sp : switch voltages of the asymmetric cells on a slow ramp
.lib "@MODELS@" tt
.include "@CELLS@"
.temp 25
.option method=gear

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------

* 10 mV/us is slow enough for the bias node G to follow the supply.
vsup   sup   0  pwl(0 1.8  1u 1.8  101u 0.8)
ehalf  half  0  sup 0  0.5

* ---------------------------------------------------------------------------
* Cells, one for each state and drive
* ---------------------------------------------------------------------------

xab1  sup 0   0 0 sup sup yab1 opshift_hd__nornand2_1
xba1  0   sup 0 0 sup sup yba1 opshift_hd__nornand2_1
xab2  sup 0   0 0 sup sup yab2 opshift_hd__nornand2_2
xba2  0   sup 0 0 sup sup yba2 opshift_hd__nornand2_2

* ---------------------------------------------------------------------------
* Ramp
* ---------------------------------------------------------------------------

.tran 10n 101u 0 0.1u

.meas tran vb_ab_1 find v(sup) when v(yab1)=v(half) cross=1
.meas tran vb_ba_1 find v(sup) when v(yba1)=v(half) cross=1
.meas tran vb_ab_2 find v(sup) when v(yab2)=v(half) cross=1
.meas tran vb_ba_2 find v(sup) when v(yba2)=v(half) cross=1

.end
