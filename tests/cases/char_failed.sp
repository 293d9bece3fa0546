* char_failed.sp : a measurement whose crossing never comes
r1 in out 1k
c1 out 0 1p
vin in 0 pwl(0 0 1n 0 1.1n 1.8)

.control
echo @@ start
echo @@ run 0
tran 10p 5n
meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
echo @@ result 0 delay $&delay
destroy all
echo @@ done
quit
.endc
.end
