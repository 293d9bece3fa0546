* char_nomeasure.sp : a deck that runs and measures nothing
r1 in out 1k
c1 out 0 1p
vin in 0 pwl(0 0 1n 0 1.1n 1.8)

.control
echo @@ start
echo @@ run 0
tran 10p 5n
destroy all
echo @@ done
quit
.endc
.end
