* res_array: one string of 109 res_xhigh_po units, R2 (64) then R1 (45), a shorted dummy at each end; TP is 25 units from F
.subckt res_array P MID TP F AVSS
xd1 AVSS AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr1 P a1 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr2 a1 a2 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr3 a2 a3 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr4 a3 a4 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr5 a4 a5 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr6 a5 a6 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr7 a6 a7 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr8 a7 a8 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr9 a8 a9 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr10 a9 a10 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr11 a10 a11 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr12 a11 a12 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr13 a12 a13 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr14 a13 a14 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr15 a14 a15 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr16 a15 a16 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr17 a16 a17 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr18 a17 a18 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr19 a18 a19 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr20 a19 a20 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr21 a20 a21 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr22 a21 a22 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr23 a22 a23 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr24 a23 a24 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr25 a24 a25 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr26 a25 a26 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr27 a26 a27 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr28 a27 a28 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr29 a28 a29 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr30 a29 a30 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr31 a30 a31 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr32 a31 a32 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr33 a32 a33 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr34 a33 a34 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr35 a34 a35 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr36 a35 a36 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr37 a36 a37 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr38 a37 a38 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr39 a38 a39 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr40 a39 a40 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr41 a40 a41 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr42 a41 a42 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr43 a42 a43 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr44 a43 a44 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr45 a44 a45 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr46 a45 a46 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr47 a46 a47 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr48 a47 a48 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr49 a48 a49 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr50 a49 a50 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr51 a50 a51 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr52 a51 a52 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr53 a52 a53 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr54 a53 a54 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr55 a54 a55 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr56 a55 a56 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr57 a56 a57 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr58 a57 a58 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr59 a58 a59 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr60 a59 a60 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr61 a60 a61 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr62 a61 a62 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr63 a62 a63 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr64 a63 MID AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr65 MID b1 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr66 b1 b2 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr67 b2 b3 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr68 b3 b4 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr69 b4 b5 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr70 b5 b6 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr71 b6 b7 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr72 b7 b8 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr73 b8 b9 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr74 b9 b10 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr75 b10 b11 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr76 b11 b12 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr77 b12 b13 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr78 b13 b14 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr79 b14 b15 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr80 b15 b16 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr81 b16 b17 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr82 b17 b18 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr83 b18 b19 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr84 b19 TP AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr85 TP b21 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr86 b21 b22 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr87 b22 b23 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr88 b23 b24 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr89 b24 b25 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr90 b25 b26 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr91 b26 b27 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr92 b27 b28 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr93 b28 b29 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr94 b29 b30 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr95 b30 b31 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr96 b31 b32 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr97 b32 b33 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr98 b33 b34 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr99 b34 b35 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr100 b35 b36 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr101 b36 b37 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr102 b37 b38 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr103 b38 b39 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr104 b39 b40 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr105 b40 b41 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr106 b41 b42 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr107 b42 b43 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr108 b43 b44 AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr109 b44 F AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
xd2 AVSS AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.69 l=2
.ends res_array
