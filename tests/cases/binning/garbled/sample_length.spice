* sample_length
.subckt sample_length D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=0.42 nf=1
.ends
