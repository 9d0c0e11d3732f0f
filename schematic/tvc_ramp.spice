* tvc_ramp: cascoded source, steering pair, reset switch and capacitor array
.subckt tvc_ramp AVDD AVSS VBP VBC GRAMP GDUMP RESET DUMP RAMP
xsrc AVDD VBP VBC SRC cc_mirror

* cascode
xk1 CAS VBC SRC AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xk2 CAS VBC SRC AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xk3 CAS VBC SRC AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xk4 CAS VBC SRC AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35

* steering pair
xsr1 RAMP GRAMP CAS AVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xsr2 RAMP GRAMP CAS AVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xsd1 DUMP GDUMP CAS AVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xsd2 DUMP GDUMP CAS AVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35

* reset
xr RAMP RESET AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35

xcap RAMP AVSS cap_array
.ends
