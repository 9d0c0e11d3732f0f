* tvc_iref: reference core, TCSEL switches, coarse mirror and 5-bit DAC sinking the ramp current at IOUT, cascode bias sink at VBC
.subckt tvc_iref AVDD AVSS TCSEL0 TCSEL1 RTRIM0 RTRIM1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT VBC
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

* coarse mirror input on IU: 40 self-cascoded units, each 0.5/0.35 under a 4/0.35
xin1a IA1 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin1b IU IU IA1 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin2a IA2 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin2b IU IU IA2 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin3a IA3 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin3b IU IU IA3 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin4a IA4 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin4b IU IU IA4 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin5a IA5 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin5b IU IU IA5 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin6a IA6 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin6b IU IU IA6 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin7a IA7 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin7b IU IU IA7 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin8a IA8 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin8b IU IU IA8 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin9a IA9 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin9b IU IU IA9 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin10a IA10 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin10b IU IU IA10 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin11a IA11 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin11b IU IU IA11 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin12a IA12 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin12b IU IU IA12 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin13a IA13 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin13b IU IU IA13 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin14a IA14 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin14b IU IU IA14 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin15a IA15 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin15b IU IU IA15 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin16a IA16 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin16b IU IU IA16 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin17a IA17 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin17b IU IU IA17 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin18a IA18 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin18b IU IU IA18 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin19a IA19 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin19b IU IU IA19 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin20a IA20 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin20b IU IU IA20 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin21a IA21 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin21b IU IU IA21 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin22a IA22 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin22b IU IU IA22 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin23a IA23 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin23b IU IU IA23 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin24a IA24 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin24b IU IU IA24 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin25a IA25 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin25b IU IU IA25 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin26a IA26 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin26b IU IU IA26 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin27a IA27 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin27b IU IU IA27 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin28a IA28 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin28b IU IU IA28 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin29a IA29 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin29b IU IU IA29 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin30a IA30 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin30b IU IU IA30 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin31a IA31 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin31b IU IU IA31 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin32a IA32 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin32b IU IU IA32 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin33a IA33 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin33b IU IU IA33 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin34a IA34 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin34b IU IU IA34 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin35a IA35 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin35b IU IU IA35 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin36a IA36 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin36b IU IU IA36 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin37a IA37 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin37b IU IU IA37 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin38a IA38 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin38b IU IU IA38 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin39a IA39 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin39b IU IU IA39 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xin40a IA40 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xin40b IU IU IA40 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* coarse mirror output: the same units under a 4/1 outer cascode each, in four groups of
* 10, 3, 3 and 3 into VNB; each group is switched at its outer cascode gate
xco1a OA1 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco1b OB1 IU OA1 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco1c VNB VCO OB1 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco2a OA2 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco2b OB2 IU OA2 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco2c VNB VCO OB2 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco3a OA3 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco3b OB3 IU OA3 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco3c VNB VCO OB3 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco4a OA4 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco4b OB4 IU OA4 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco4c VNB VCO OB4 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco5a OA5 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco5b OB5 IU OA5 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco5c VNB VCO OB5 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco6a OA6 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco6b OB6 IU OA6 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco6c VNB VCO OB6 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco7a OA7 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco7b OB7 IU OA7 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco7c VNB VCO OB7 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco8a OA8 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco8b OB8 IU OA8 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco8c VNB VCO OB8 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco9a OA9 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco9b OB9 IU OA9 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco9c VNB VCO OB9 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco10a OA10 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco10b OB10 IU OA10 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco10c VNB VCO OB10 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco11a OA11 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco11b OB11 IU OA11 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco11c VNB VG1 OB11 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco12a OA12 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco12b OB12 IU OA12 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco12c VNB VG1 OB12 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco13a OA13 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco13b OB13 IU OA13 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco13c VNB VG1 OB13 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco14a OA14 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco14b OB14 IU OA14 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco14c VNB VG2 OB14 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco15a OA15 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco15b OB15 IU OA15 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco15c VNB VG2 OB15 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco16a OA16 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco16b OB16 IU OA16 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco16c VNB VG2 OB16 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco17a OA17 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco17b OB17 IU OA17 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco17c VNB VG3 OB17 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco18a OA18 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco18b OB18 IU OA18 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco18c VNB VG3 OB18 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xco19a OA19 IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xco19b OB19 IU OA19 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xco19c VNB VG3 OB19 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1

* outer cascode gate: a unit copied into a replica of the input with a 4/1 diode under it,
* so that every output unit sees the input unit's drain voltage
xfe1a FA IU AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xfe1b FB IU FA AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xfe1c FN VCO FB AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xfn1 FN FN AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xfn2 VCO FN AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xre1a RA RG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
xre1b RG RG RA AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xre1c VCO VCO RG AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1

* rtrim decode: group 1 on for RTRIM >= 1, group 2 for RTRIM >= 2, group 3 for RTRIM = 3;
* an off group's gate is held at AVDD
xr0p R0B RTRIM0 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xr0n R0B RTRIM0 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xr1p R1B RTRIM1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xr1n R1B RTRIM1 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xg1n0 VCO RTRIM0 VG1 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xg1p0 VCO R0B VG1 AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xg1n1 VCO RTRIM1 VG1 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xg1p1 VCO R1B VG1 AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xg1u0 U1 RTRIM0 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xg1u1 VG1 RTRIM1 U1 AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xg2n VCO RTRIM1 VG2 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xg2p VCO R1B VG2 AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xg2u VG2 RTRIM1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xg3n0 VCO RTRIM0 P3 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xg3p0 VCO R0B P3 AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xg3n1 P3 RTRIM1 VG3 AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xg3p1 P3 R1B VG3 AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xg3u0 VG3 RTRIM0 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xg3u1 VG3 RTRIM1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4

* dac reference: 14 self-cascoded units, each 1.5/8 under a 4/1, on VNB
xdr1a DR1 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr1b VNB VNB DR1 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr2a DR2 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr2b VNB VNB DR2 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr3a DR3 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr3b VNB VNB DR3 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr4a DR4 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr4b VNB VNB DR4 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr5a DR5 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr5b VNB VNB DR5 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr6a DR6 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr6b VNB VNB DR6 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr7a DR7 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr7b VNB VNB DR7 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr8a DR8 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr8b VNB VNB DR8 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr9a DR9 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr9b VNB VNB DR9 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr10a DR10 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr10b VNB VNB DR10 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr11a DR11 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr11b VNB VNB DR11 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr12a DR12 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr12b VNB VNB DR12 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr13a DR13 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr13b VNB VNB DR13 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdr14a DR14 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xdr14b VNB VNB DR14 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1

* dac output: 62 fixed units on IOUT
xk1a KA1 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk1b IOUT VNB KA1 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk2a KA2 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk2b IOUT VNB KA2 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk3a KA3 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk3b IOUT VNB KA3 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk4a KA4 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk4b IOUT VNB KA4 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk5a KA5 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk5b IOUT VNB KA5 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk6a KA6 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk6b IOUT VNB KA6 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk7a KA7 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk7b IOUT VNB KA7 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk8a KA8 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk8b IOUT VNB KA8 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk9a KA9 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk9b IOUT VNB KA9 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk10a KA10 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk10b IOUT VNB KA10 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk11a KA11 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk11b IOUT VNB KA11 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk12a KA12 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk12b IOUT VNB KA12 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk13a KA13 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk13b IOUT VNB KA13 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk14a KA14 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk14b IOUT VNB KA14 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk15a KA15 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk15b IOUT VNB KA15 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk16a KA16 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk16b IOUT VNB KA16 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk17a KA17 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk17b IOUT VNB KA17 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk18a KA18 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk18b IOUT VNB KA18 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk19a KA19 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk19b IOUT VNB KA19 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk20a KA20 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk20b IOUT VNB KA20 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk21a KA21 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk21b IOUT VNB KA21 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk22a KA22 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk22b IOUT VNB KA22 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk23a KA23 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk23b IOUT VNB KA23 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk24a KA24 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk24b IOUT VNB KA24 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk25a KA25 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk25b IOUT VNB KA25 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk26a KA26 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk26b IOUT VNB KA26 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk27a KA27 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk27b IOUT VNB KA27 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk28a KA28 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk28b IOUT VNB KA28 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk29a KA29 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk29b IOUT VNB KA29 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk30a KA30 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk30b IOUT VNB KA30 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk31a KA31 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk31b IOUT VNB KA31 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk32a KA32 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk32b IOUT VNB KA32 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk33a KA33 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk33b IOUT VNB KA33 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk34a KA34 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk34b IOUT VNB KA34 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk35a KA35 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk35b IOUT VNB KA35 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk36a KA36 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk36b IOUT VNB KA36 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk37a KA37 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk37b IOUT VNB KA37 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk38a KA38 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk38b IOUT VNB KA38 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk39a KA39 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk39b IOUT VNB KA39 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk40a KA40 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk40b IOUT VNB KA40 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk41a KA41 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk41b IOUT VNB KA41 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk42a KA42 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk42b IOUT VNB KA42 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk43a KA43 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk43b IOUT VNB KA43 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk44a KA44 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk44b IOUT VNB KA44 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk45a KA45 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk45b IOUT VNB KA45 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk46a KA46 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk46b IOUT VNB KA46 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk47a KA47 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk47b IOUT VNB KA47 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk48a KA48 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk48b IOUT VNB KA48 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk49a KA49 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk49b IOUT VNB KA49 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk50a KA50 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk50b IOUT VNB KA50 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk51a KA51 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk51b IOUT VNB KA51 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk52a KA52 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk52b IOUT VNB KA52 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk53a KA53 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk53b IOUT VNB KA53 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk54a KA54 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk54b IOUT VNB KA54 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk55a KA55 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk55b IOUT VNB KA55 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk56a KA56 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk56b IOUT VNB KA56 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk57a KA57 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk57b IOUT VNB KA57 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk58a KA58 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk58b IOUT VNB KA58 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk59a KA59 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk59b IOUT VNB KA59 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk60a KA60 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk60b IOUT VNB KA60 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk61a KA61 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk61b IOUT VNB KA61 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xk62a KA62 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk62b IOUT VNB KA62 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1

* trim bit 0: 1 unit through a switch
xt0u1a T0A1 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt0u1b T0D VNB T0A1 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt0s T0D TRIM0 IOUT AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35

* trim bit 1: 2 units through a switch
xt1u1a T1A1 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt1u1b T1D VNB T1A1 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt1u2a T1A2 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt1u2b T1D VNB T1A2 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt1s T1D TRIM1 IOUT AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35

* trim bit 2: 4 units through a switch
xt2u1a T2A1 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt2u1b T2D VNB T2A1 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt2u2a T2A2 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt2u2b T2D VNB T2A2 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt2u3a T2A3 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt2u3b T2D VNB T2A3 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt2u4a T2A4 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt2u4b T2D VNB T2A4 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt2s T2D TRIM2 IOUT AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35

* trim bit 3: 8 units through a switch
xt3u1a T3A1 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u1b T3D VNB T3A1 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt3u2a T3A2 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u2b T3D VNB T3A2 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt3u3a T3A3 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u3b T3D VNB T3A3 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt3u4a T3A4 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u4b T3D VNB T3A4 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt3u5a T3A5 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u5b T3D VNB T3A5 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt3u6a T3A6 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u6b T3D VNB T3A6 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt3u7a T3A7 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u7b T3D VNB T3A7 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt3u8a T3A8 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u8b T3D VNB T3A8 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt3s T3D TRIM3 IOUT AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35

* trim bit 4: 16 units through a switch
xt4u1a T4A1 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u1b T4D VNB T4A1 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u2a T4A2 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u2b T4D VNB T4A2 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u3a T4A3 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u3b T4D VNB T4A3 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u4a T4A4 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u4b T4D VNB T4A4 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u5a T4A5 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u5b T4D VNB T4A5 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u6a T4A6 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u6b T4D VNB T4A6 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u7a T4A7 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u7b T4D VNB T4A7 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u8a T4A8 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u8b T4D VNB T4A8 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u9a T4A9 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u9b T4D VNB T4A9 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u10a T4A10 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u10b T4D VNB T4A10 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u11a T4A11 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u11b T4D VNB T4A11 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u12a T4A12 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u12b T4D VNB T4A12 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u13a T4A13 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u13b T4D VNB T4A13 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u14a T4A14 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u14b T4D VNB T4A14 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u15a T4A15 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u15b T4D VNB T4A15 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4u16a T4A16 VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u16b T4D VNB T4A16 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xt4s T4D TRIM4 IOUT AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
