* sample_pair_pfet
.subckt sample_pair_pfet GA GB DA DB S B
XA DA GA S B sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=3
XB DB GB S B sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=3
.ends
