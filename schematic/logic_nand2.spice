* logic_nand2: two-input nand
.subckt logic_nand2 AVDD AVSS A B Y
xna Y A X AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xnb X B AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xpa Y A AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1
xpb Y B AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1
.ends
