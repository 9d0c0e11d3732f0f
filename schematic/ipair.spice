* ipair: pfet input pair, A and B each four fingers of 10 um by 0.35 um, wells on the common source
.subckt ipair S GA GB DA DB
xa1 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xa2 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xa3 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xa4 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xb1 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xb2 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xb3 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xb4 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
.ends
