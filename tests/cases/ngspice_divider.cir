resistor divider for the ngspice driver tests
vin in 0 dc 1.2
rtop in out 1k
rbottom out 0 3k
.end
