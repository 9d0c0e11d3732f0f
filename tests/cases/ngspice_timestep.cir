latch that cannot settle, for the timestep failure test
vin in 0 pulse(0 1 1n 1n 1n 1 2)
bflip out 0 v = v(in) > 0.5 ? (v(out) > 0.5 ? 0 : 1) : 0
rload out 0 1k
cload out 0 1p
.tran 1p 5n
.end
