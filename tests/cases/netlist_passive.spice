* a subcircuit with no transistor
.subckt tvc_ramp RAMP AVSS
X0 RAMP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends
