* logic_inv: inverter; the pfet is 1 um long because a 0.35 um pfet_01v8_lvt leaks 100 nA per um at ff, 1.3 V, 50 C
.subckt logic_inv AVDD AVSS A Y
xn Y A AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xp Y A AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1
.ends
