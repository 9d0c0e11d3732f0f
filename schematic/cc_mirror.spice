* cc_mirror: ramp source array, diode A, output B, cascode bias diode C
.subckt cc_mirror AVDD VBP VBC OUT
xa1 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4
xa2 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4
xa3 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4
xa4 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4
xb1 OUT VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4
xb2 OUT VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4
xb3 OUT VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4
xb4 OUT VBP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4
xc1 VBC VBC AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4
.ends
