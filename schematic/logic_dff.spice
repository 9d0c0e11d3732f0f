* logic_dff: rising-edge flop, transmission-gate master and slave, clear (RN) and set (SN) active low
.subckt logic_dff AVDD AVSS D CLK RN SN Q QB
* clock
xcn1 CB CLK AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
xcp1 CB CLK AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1
xcn2 CK CB AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xcp2 CK CB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1

* master, open while CLK is low
xmin D CB M AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xmip D CK M AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xm1na MB M X1 AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xm1nb X1 RN AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xm1pa MB M AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1
xm1pb MB RN AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1
xm2na MF MB X2 AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xm2nb X2 SN AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xm2pa MF MB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xm2pb MF SN AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmfn MF CK M AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xmfp MF CB M AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1

* slave, open while CLK is high
xsin MB CK SB AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xsip MB CB SB AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xs1na Q SB X3 AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xs1nb X3 SN AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xs1pa Q SB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1
xs1pb Q SN AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1
xs2na SF Q X4 AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xs2nb X4 RN AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xs2pa SF Q AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xs2pb SF RN AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xsfn SF CB SB AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xsfp SF CK SB AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1

* output
xon QB Q AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xop QB Q AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1
.ends
