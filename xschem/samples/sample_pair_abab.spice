* sample_pair_abab
.subckt sample_pair_abab GA GB DA DB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=4
XB DB GB S B sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=4
.ends
