* hierarchical netlist in the form of the schematic
.subckt mirror AVDD GATE OUT
xa GATE GATE AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
xb OUT GATE AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
.ends
.subckt top AVDD VBP RAMP
xsrc AVDD VBP SRC mirror
xk RAMP VBP SRC AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
.ends
