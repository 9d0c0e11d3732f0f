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

* coarse mirror input: ten 4/4 units on IU, their gate PG driven by the amplifier that holds IU at VREF
xmi1 IU PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi2 IU PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi3 IU PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi4 IU PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi5 IU PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi6 IU PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi7 IU PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi8 IU PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi9 IU PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi10 IU PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
* VREF at two thirds of AVDD: three pfet diodes, each in a well on its source
xv1 VREF VREF AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
xv2 VM VM VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
xv3 AVSS AVSS VM VM sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
* input amplifier: nfet pair on IU and VREF, output PG, miller capacitors from IU
xat AT VN2 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
xa1 AD IU AT AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xa2 PG VREF AT AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xl1 AD AD AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xl2 PG AD AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xcc1 IU PG sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc2 IU PG sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* coarse mirror output: three units on OD, under a cascode into VNB
xmo1 OD PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmo2 OD PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmo3 OD PG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
* output amplifier: holds OD at IU through the gate VC of a cascode in a well on OD
xbt BT VN2 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
xb1 BD IU BT AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xb2 VC OD BT AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xm1l BD BD AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xm2l VC BD AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xcv VC AVDD sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xmc VNB VC OD OD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
* dac reference: 8 units on VNB, and groups of 2, 3 and 6 whose gates RTRIM passes VNB or AVSS
xrn1a RN1A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrn1b VNB VNB RN1A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrn2a RN2A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrn2b VNB VNB RN2A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrn3a RN3A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrn3b VNB VNB RN3A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrn4a RN4A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrn4b VNB VNB RN4A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrn5a RN5A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrn5b VNB VNB RN5A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrn6a RN6A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrn6b VNB VNB RN6A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrn7a RN7A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrn7b VNB VNB RN7A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrn8a RN8A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrn8b VNB VNB RN8A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xra1a RA1A VGA AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xra1b VNB VGA RA1A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xra2a RA2A VGA AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xra2b VNB VGA RA2A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrb1a RB1A VGB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrb1b VNB VGB RB1A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrb2a RB2A VGB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrb2b VNB VGB RB2A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrb3a RB3A VGB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrb3b VNB VGB RB3A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrc1a RC1A VGC AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrc1b VNB VGC RC1A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrc2a RC2A VGC AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrc2b VNB VGC RC2A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrc3a RC3A VGC AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrc3b VNB VGC RC3A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrc4a RC4A VGC AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrc4b VNB VGC RC4A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrc5a RC5A VGC AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrc5b VNB VGC RC5A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xrc6a RC6A VGC AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xrc6b VNB VGC RC6A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
* rtrim decode: group A on for RTRIM <= 2, B for RTRIM <= 1, C for RTRIM = 0
xea AVDD AVSS RTRIM0 RTRIM1 EA logic_nand2
xeab AVDD AVSS EA EAB logic_inv
xec AVDD AVSS RTRIM0 RTRIM1 EC logic_nor2
xecb AVDD AVSS EC ECB logic_inv
xr1b AVDD AVSS RTRIM1 R1B logic_inv
xga VNB EA VGA AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xha VGA EAB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xgb VNB R1B VGB AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xhb VGB RTRIM1 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xgc VNB EC VGC AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xhc VGC ECB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
* dac output: 62 fixed units on IOUT
xk1a K1A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk1b IOUT VNB K1A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk2a K2A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk2b IOUT VNB K2A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk3a K3A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk3b IOUT VNB K3A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk4a K4A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk4b IOUT VNB K4A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk5a K5A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk5b IOUT VNB K5A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk6a K6A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk6b IOUT VNB K6A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk7a K7A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk7b IOUT VNB K7A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk8a K8A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk8b IOUT VNB K8A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk9a K9A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk9b IOUT VNB K9A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk10a K10A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk10b IOUT VNB K10A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk11a K11A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk11b IOUT VNB K11A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk12a K12A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk12b IOUT VNB K12A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk13a K13A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk13b IOUT VNB K13A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk14a K14A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk14b IOUT VNB K14A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk15a K15A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk15b IOUT VNB K15A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk16a K16A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk16b IOUT VNB K16A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk17a K17A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk17b IOUT VNB K17A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk18a K18A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk18b IOUT VNB K18A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk19a K19A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk19b IOUT VNB K19A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk20a K20A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk20b IOUT VNB K20A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk21a K21A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk21b IOUT VNB K21A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk22a K22A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk22b IOUT VNB K22A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk23a K23A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk23b IOUT VNB K23A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk24a K24A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk24b IOUT VNB K24A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk25a K25A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk25b IOUT VNB K25A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk26a K26A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk26b IOUT VNB K26A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk27a K27A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk27b IOUT VNB K27A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk28a K28A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk28b IOUT VNB K28A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk29a K29A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk29b IOUT VNB K29A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk30a K30A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk30b IOUT VNB K30A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk31a K31A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk31b IOUT VNB K31A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk32a K32A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk32b IOUT VNB K32A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk33a K33A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk33b IOUT VNB K33A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk34a K34A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk34b IOUT VNB K34A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk35a K35A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk35b IOUT VNB K35A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk36a K36A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk36b IOUT VNB K36A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk37a K37A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk37b IOUT VNB K37A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk38a K38A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk38b IOUT VNB K38A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk39a K39A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk39b IOUT VNB K39A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk40a K40A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk40b IOUT VNB K40A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk41a K41A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk41b IOUT VNB K41A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk42a K42A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk42b IOUT VNB K42A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk43a K43A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk43b IOUT VNB K43A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk44a K44A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk44b IOUT VNB K44A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk45a K45A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk45b IOUT VNB K45A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk46a K46A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk46b IOUT VNB K46A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk47a K47A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk47b IOUT VNB K47A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk48a K48A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk48b IOUT VNB K48A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk49a K49A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk49b IOUT VNB K49A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk50a K50A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk50b IOUT VNB K50A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk51a K51A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk51b IOUT VNB K51A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk52a K52A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk52b IOUT VNB K52A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk53a K53A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk53b IOUT VNB K53A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk54a K54A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk54b IOUT VNB K54A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk55a K55A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk55b IOUT VNB K55A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk56a K56A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk56b IOUT VNB K56A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk57a K57A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk57b IOUT VNB K57A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk58a K58A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk58b IOUT VNB K58A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk59a K59A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk59b IOUT VNB K59A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk60a K60A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk60b IOUT VNB K60A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk61a K61A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk61b IOUT VNB K61A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xk62a K62A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xk62b IOUT VNB K62A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
* trim bit 0: 1 unit through a switch
xt0u1a T0U1A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt0u1b T0D VNB T0U1A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt0s T0D TRIM0 IOUT AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* trim bit 1: 2 units through a switch
xt1u1a T1U1A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt1u1b T1D VNB T1U1A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt1u2a T1U2A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt1u2b T1D VNB T1U2A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt1s T1D TRIM1 IOUT AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* trim bit 2: 4 units through a switch
xt2u1a T2U1A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt2u1b T2D VNB T2U1A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt2u2a T2U2A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt2u2b T2D VNB T2U2A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt2u3a T2U3A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt2u3b T2D VNB T2U3A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt2u4a T2U4A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt2u4b T2D VNB T2U4A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt2s T2D TRIM2 IOUT AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* trim bit 3: 8 units through a switch
xt3u1a T3U1A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u1b T3D VNB T3U1A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt3u2a T3U2A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u2b T3D VNB T3U2A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt3u3a T3U3A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u3b T3D VNB T3U3A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt3u4a T3U4A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u4b T3D VNB T3U4A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt3u5a T3U5A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u5b T3D VNB T3U5A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt3u6a T3U6A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u6b T3D VNB T3U6A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt3u7a T3U7A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u7b T3D VNB T3U7A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt3u8a T3U8A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt3u8b T3D VNB T3U8A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt3s T3D TRIM3 IOUT AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* trim bit 4: 16 units through a switch
xt4u1a T4U1A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u1b T4D VNB T4U1A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u2a T4U2A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u2b T4D VNB T4U2A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u3a T4U3A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u3b T4D VNB T4U3A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u4a T4U4A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u4b T4D VNB T4U4A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u5a T4U5A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u5b T4D VNB T4U5A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u6a T4U6A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u6b T4D VNB T4U6A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u7a T4U7A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u7b T4D VNB T4U7A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u8a T4U8A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u8b T4D VNB T4U8A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u9a T4U9A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u9b T4D VNB T4U9A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u10a T4U10A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u10b T4D VNB T4U10A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u11a T4U11A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u11b T4D VNB T4U11A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u12a T4U12A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u12b T4D VNB T4U12A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u13a T4U13A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u13b T4D VNB T4U13A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u14a T4U14A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u14b T4D VNB T4U14A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u15a T4U15A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u15b T4D VNB T4U15A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4u16a T4U16A VNB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8
xt4u16b T4D VNB T4U16A AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xt4s T4D TRIM4 IOUT AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
