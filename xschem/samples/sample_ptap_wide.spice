* sample_ptap_wide
.subckt sample_ptap_wide D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
.ends
