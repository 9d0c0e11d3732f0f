* cc_mirror: ramp source array, diode A, output B, cascode bias diode C
.subckt cc_mirror AVDD VBP VBC OUT
xa1 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
xa2 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
xa3 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
xa4 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
xb1 OUT VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
xb2 OUT VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
xb3 OUT VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
xb4 OUT VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
xc1 VBC VBC AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
.ends
