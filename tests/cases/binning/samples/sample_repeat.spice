* sample_repeat
.subckt sample_repeat D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=4
XM2 D G S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
