* logic_arm: power-up latch, DA comes up high and is cleared by RST;
* the strong pull-up on DA, the weak one on DAB and the two capacitors (bottom plates on
* AVDD and AVSS) set the power-up state
.subckt logic_arm AVDD AVSS RST DA DAB
xna DA RST AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnb DA DAB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xpa X RST AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1
xpb DA DAB X AVDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1
xn DAB DA AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xp DAB DA AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xcu DA AVDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd DAB AVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
