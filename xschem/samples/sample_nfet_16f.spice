* sample_nfet_16f
.subckt sample_nfet_16f D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=16
.ends
