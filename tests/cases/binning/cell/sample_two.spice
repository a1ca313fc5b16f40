* sample_two
.subckt sample_two D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
XM2 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
.ends
