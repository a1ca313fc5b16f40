* sample_fingers
.subckt sample_fingers D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=2.5
.ends
