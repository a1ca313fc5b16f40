* sample_width
.subckt sample_width D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=abc L=0.15 nf=1
.ends
