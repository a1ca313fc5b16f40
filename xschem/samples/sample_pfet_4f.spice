* sample_pfet_4f
.subckt sample_pfet_4f D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=4
.ends
