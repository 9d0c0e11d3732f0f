* cap_array: 31 active units on TOP, bottom plates on AVSS; spares left open by default
.subckt cap_array TOP AVSS
xc1 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc3 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc6 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc7 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc8 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc9 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc10 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc11 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc12 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc13 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc14 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc15 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc16 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc17 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc18 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc19 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc20 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc21 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc22 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc23 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc24 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc25 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc26 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc27 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc28 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc29 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc30 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc31 TOP AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends
