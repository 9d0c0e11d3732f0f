* tvc_ota: folded first stage on a pfet pair, common-source second stage, miller capacitor
.subckt tvc_ota AVDD AVSS INP INN OUT IBIAS
* bias: pfet units of 6 um by 1.5 um, two of them the diode on IBIAS; short units keep the
* bias nodes fast, so a swing of the tail does not leave a slow tail in the output
xpb1 IBIAS IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xpb2 IBIAS IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xpt1 TAIL IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xpt2 TAIL IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xpt3 TAIL IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xpt4 TAIL IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xpt5 TAIL IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xpt6 TAIL IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xpn NB IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xpc NC IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xnb NB NB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1
xnc NC NC AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4

* input pair: INN on A, INP on B
xpair TAIL INN INP X1 X2 ipair

* folded sinks, five units of the NB diode a side, and their cascodes
xs1a X1 NB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1
xs1b X1 NB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1
xs1c X1 NB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1
xs1d X1 NB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1
xs1e X1 NB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1
xs2a X2 NB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1
xs2b X2 NB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1
xs2c X2 NB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1
xs2d X2 NB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1
xs2e X2 NB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=1
xc1 A NC X1 AVSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
xc2 Y NC X2 AVSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5

* load mirror
xl1 A A AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
xl2 Y A AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4

* second stage
xn2 OUT Y AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
xp21 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp22 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp23 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp24 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp25 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp26 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp27 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp28 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp29 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp210 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp211 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp212 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp213 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp214 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xp215 OUT IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5

* miller capacitor of five 100 fF units, bottom plates on OUT, and the zero's resistor
xcc1 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc2 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc3 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc4 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc5 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xrz CZ Y AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=15
.ends
