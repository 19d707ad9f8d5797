* kokringcdr bench
.include header.spice
.include cells.spice

V1 vdd 0 0.7
Va a 0 pulse(0 0.7 10p 10p 10p 100p 200p)
Xi a y vdd 0 inv
.tran 1p 400p
.control
run
meas tran td trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1
echo "tdinv = $&td"
.endc

.end
