* tvc_ramp: source, steering pair, ramp and dump cascodes, reset switch, hold clamp and capacitor array
.subckt tvc_ramp AVDD AVSS VBP VBC GRAMP GDUMP RESET DUMP RAMP HOLD HOLDB
xsrc AVDD VBP VBC SRC cc_mirror

* steering pair
xsr1 XR GRAMP SRC AVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xsr2 XR GRAMP SRC AVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xsd1 XD GDUMP SRC AVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xsd2 XD GDUMP SRC AVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35

* ramp cascode
xkr1 RAMP VBC XR AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
xkr2 RAMP VBC XR AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
xkr3 RAMP VBC XR AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
xkr4 RAMP VBC XR AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2

* dump cascode
xkd1 DUMP VBC XD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
xkd2 DUMP VBC XD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
xkd3 DUMP VBC XD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
xkd4 DUMP VBC XD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2

* reset
xr1 RAMP RESET AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
xr2 RAMP RESET AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
xr3 RAMP RESET AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
xr4 RAMP RESET AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35

* hold clamp
xhn XR HOLD DUMP AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xhp XR HOLDB DUMP AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35

xcap RAMP AVSS cap_array
.ends
