* sample_pair_2x2
.subckt sample_pair_2x2 GA GB DA DB S B
XA DA GA S B sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=6
XB DB GB S B sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=6
.ends
