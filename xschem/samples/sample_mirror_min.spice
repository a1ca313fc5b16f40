* Smallest nfet mirror sample, 1:1
.subckt sample_mirror_min IN OUT S B
XM1 IN IN S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XM2 OUT IN S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
.ends
