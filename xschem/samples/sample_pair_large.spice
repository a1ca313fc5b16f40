* sample_pair_large
.subckt sample_pair_large GA GB DA DB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=8
XB DB GB S B sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=8
.ends
