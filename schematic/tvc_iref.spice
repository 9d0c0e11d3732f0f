* tvc_iref: reference core, TCSEL switches, follower output at IU, cascode bias sink at VBC
.subckt tvc_iref AVDD AVSS TCSEL0 TCSEL1 IU VBC
* ptat loop
xm3 VN2 VN2 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xm4a VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xm4b VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xm4c VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xm4d VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xm4e VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xm4f VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xm4g VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xm4h VP2 VN2 S4 AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xpa VP2 VP2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
xpb VN2 VP2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4

* sense device, its bias and the follower
xpi F VP2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
xm1 F FS AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xmf IU F FS AVSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6
xcf AVDD F AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10

* resistors: R2 from S4, R1 from FS, card taps switched to AVSS
xres S4 AVSS T26 T27 T28 T29 FS AVSS res_array

* tcsel inverters
xi0p T0B TCSEL0 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xi0n T0B TCSEL0 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xi1p T1B TCSEL1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xi1n T1B TCSEL1 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35

* setting 0: ptat share added at the follower source
xna0 NA VN2 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xna1 NA VN2 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xsa0 NA T1B SA AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
xsa1 SA T0B FS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35

* settings 1 to 3: ptat share subtracted at the follower source
xpc1 PC1 VP2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=4
xsc1a PC1 T0B QC1 AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xsc1b QC1 TCSEL1 FS AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xpc2 PC2 VP2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4.7 l=4
xsc2a PC2 TCSEL0 QC2 AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xsc2b QC2 T1B FS AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xpc3 PC3 VP2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=5.3 l=4
xsc3a PC3 T0B QC3 AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xsc3b QC3 T1B FS AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1

* settings 1 to 3: R1 tapped to AVSS
xst1a T28 TCSEL0 ST1 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xst1b ST1 T1B AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xst2a T28 T0B ST2 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xst2b ST2 TCSEL1 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xst3a T27 TCSEL0 ST3 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xst3b ST3 TCSEL1 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35

* cascode bias sink: cascodes on VN2 hold the lower devices near 80 mV, so the sink works down to 0.12 V
xpv VD VP2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
xvc0 VD VN2 VX0 AVSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
xvb0 VX0 VD AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xvc1 VBC VN2 VX AVSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
xvc2 VBC VN2 VX AVSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
xvc3 VBC VN2 VX AVSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
xvc4 VBC VN2 VX AVSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
xvb1 VX VD AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xvb2 VX VD AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xvb3 VX VD AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xvb4 VX VD AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4

* start-up: the supply ramp lifts ST, which pulls VP2 down until VN2 discharges ST
xcs AVDD ST AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xs2 ST VN2 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xs3 VP2 ST AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
