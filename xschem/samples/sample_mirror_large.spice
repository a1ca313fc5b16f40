* Large nfet mirror sample, four units at 1:4
.subckt sample_mirror_large IN OUT S B
XM1 IN IN S B sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=4
XM2 OUT IN S B sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=16
.ends
