* res_array: one string of 109 res_xhigh_po units, R2 (64) then R1 (45), a dummy at each end on SH; the bodies lie in the n-well shield on SH, inside a p-tap guard ring on AVSS; TP is 25 units from F
.subckt res_array P MID TP F AVSS SH
xd1 SH SH SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr1 P a1 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr2 a1 a2 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr3 a2 a3 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr4 a3 a4 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr5 a4 a5 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr6 a5 a6 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr7 a6 a7 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr8 a7 a8 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr9 a8 a9 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr10 a9 a10 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr11 a10 a11 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr12 a11 a12 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr13 a12 a13 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr14 a13 a14 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr15 a14 a15 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr16 a15 a16 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr17 a16 a17 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr18 a17 a18 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr19 a18 a19 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr20 a19 a20 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr21 a20 a21 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr22 a21 a22 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr23 a22 a23 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr24 a23 a24 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr25 a24 a25 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr26 a25 a26 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr27 a26 a27 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr28 a27 a28 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr29 a28 a29 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr30 a29 a30 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr31 a30 a31 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr32 a31 a32 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr33 a32 a33 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr34 a33 a34 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr35 a34 a35 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr36 a35 a36 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr37 a36 a37 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr38 a37 a38 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr39 a38 a39 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr40 a39 a40 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr41 a40 a41 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr42 a41 a42 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr43 a42 a43 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr44 a43 a44 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr45 a44 a45 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr46 a45 a46 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr47 a46 a47 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr48 a47 a48 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr49 a48 a49 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr50 a49 a50 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr51 a50 a51 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr52 a51 a52 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr53 a52 a53 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr54 a53 a54 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr55 a54 a55 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr56 a55 a56 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr57 a56 a57 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr58 a57 a58 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr59 a58 a59 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr60 a59 a60 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr61 a60 a61 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr62 a61 a62 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr63 a62 a63 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr64 a63 MID SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr65 MID b1 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr66 b1 b2 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr67 b2 b3 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr68 b3 b4 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr69 b4 b5 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr70 b5 b6 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr71 b6 b7 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr72 b7 b8 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr73 b8 b9 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr74 b9 b10 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr75 b10 b11 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr76 b11 b12 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr77 b12 b13 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr78 b13 b14 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr79 b14 b15 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr80 b15 b16 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr81 b16 b17 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr82 b17 b18 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr83 b18 b19 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr84 b19 TP SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr85 TP b21 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr86 b21 b22 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr87 b22 b23 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr88 b23 b24 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr89 b24 b25 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr90 b25 b26 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr91 b26 b27 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr92 b27 b28 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr93 b28 b29 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr94 b29 b30 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr95 b30 b31 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr96 b31 b32 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr97 b32 b33 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr98 b33 b34 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr99 b34 b35 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr100 b35 b36 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr101 b36 b37 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr102 b37 b38 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr103 b38 b39 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr104 b39 b40 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr105 b40 b41 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr106 b41 b42 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr107 b42 b43 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr108 b43 b44 SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xr109 b44 F SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
xd2 SH SH SH sky130_fd_pr__res_xhigh_po w=0.69 l=2
.ends res_array
