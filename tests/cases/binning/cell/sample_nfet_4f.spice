* sample_nfet_4f
.subckt sample_nfet_4f D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4
.ends
