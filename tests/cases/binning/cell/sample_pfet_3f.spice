* sample_pfet_3f
.subckt sample_pfet_3f D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=3
.ends
