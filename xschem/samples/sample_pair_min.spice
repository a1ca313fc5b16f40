* sample_pair_min
.subckt sample_pair_min GA GB DA DB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XB DB GB S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
.ends
