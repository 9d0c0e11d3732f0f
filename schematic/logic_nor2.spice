* logic_nor2: two-input nor
.subckt logic_nor2 AVDD AVSS A B Y
xna Y A AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xnb Y B AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xpa X A AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1
xpb Y B X AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1
.ends
