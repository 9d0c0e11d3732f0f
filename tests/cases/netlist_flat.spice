* flat netlist in the form of an extraction with wire pieces
.subckt tvc_ramp AVDD AVSS VBP VBC GRAMP GDUMP RESET DUMP RAMP
X0 SRC__x0_1 VBP AVDD__2 AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
X1 SRC VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=8
X2 XR GRAMP SRC__x0_1 AVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X3 RAMP__3 VBC XR AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
X4 RAMP RESET AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X5 RAMP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
R0 RAMP RAMP__3 12.5
C0 RAMP AVSS 1f
.ends
