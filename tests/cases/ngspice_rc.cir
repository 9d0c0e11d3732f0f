rc step for the ngspice driver tests
vin in 0 pulse(0 1 10n 1p 1p 100n 200n)
rseries in out 1k
cload out 0 1p
.tran 1p 20n 0 10p
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran settled find v(out) at=15n
.end
