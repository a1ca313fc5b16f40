* sample_nodes
.subckt sample_nodes D G S
XM1 D G S sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
.ends
