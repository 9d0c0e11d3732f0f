* tvc_iref: reference core, TCSEL switches, follower output at IU, cascode bias sink at VBC
.subckt tvc_iref AVDD AVSS TCSEL0 TCSEL1 IU VBC
* ptat loop
xm3 VN2 VN2 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xm4a VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xm4b VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xm4c VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xm4d VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xm4e VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xm4f VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xm4g VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xm4h VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xpa VP2 VP2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
xpb VN2 VP2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4

* sense device, its bias and the follower
xpi F VP2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
xm1 F FS AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
xmf IU F FS AVSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6
xcf AVDD F AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10

* resistors: R2 from S4, R1 from FS, the card tap switched to AVSS
xres S4 AVSS TP FS AVSS AVDD res_array

* tcsel inverters
xi0p T0B TCSEL0 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xi0n T0B TCSEL0 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xi1p T1B TCSEL1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xi1n T1B TCSEL1 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35

* setting 0: ptat share added at the follower source
xna0 NA VN2 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xna1 NA VN2 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xsa0 NA T1B SA AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
xsa1 SA T0B FS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35

* settings 1 to 3: ptat share subtracted at the follower source, a base copy and one copy a bit;
* each gate is passed VP2 or held at AVDD, because a drain switch into FS leaks at 50 C
xpcb FS GB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=5.85 l=4
xgb0n VP2 TCSEL0 GB AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xgb0p VP2 T0B GB AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xgb1n VP2 TCSEL1 GB AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xgb1p VP2 T1B GB AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xub0 UB TCSEL0 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xub1 GB TCSEL1 UB AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xpc0 FS GC0 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.51 l=4
xgc0n VP2 TCSEL0 GC0 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xgc0p VP2 T0B GC0 AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xuc0 GC0 TCSEL0 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xpc1 FS GC1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1.14 l=4
xgc1n VP2 TCSEL1 GC1 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xgc1p VP2 T1B GC1 AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xuc1 GC1 TCSEL1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4

* settings 1 to 3: R1 tapped to AVSS
xst0 TP TCSEL0 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xst1 TP TCSEL1 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35

* cascode bias sink: wide cascodes on VD hold the lower devices near 75 mV, so the sink works down to 0.12 V
xpv VD VP2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
xvc0 VD VD VX0 AVSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
xvb0 VX0 VD AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xvc1 VBC VD VX AVSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
xvc2 VBC VD VX AVSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
xvc3 VBC VD VX AVSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
xvc4 VBC VD VX AVSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
xvb1 VX VD AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xvb2 VX VD AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xvb3 VX VD AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xvb4 VX VD AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4

* start-up: the supply ramp lifts ST, which pulls VP2 down until VN2 discharges ST
xcs AVDD ST AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xs2 ST VN2 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xs3 VP2 ST AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
