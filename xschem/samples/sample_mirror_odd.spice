* Odd-ratio nfet mirror sample, 1:3
.subckt sample_mirror_odd IN OUT S B
XM1 IN IN S B sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XM2 OUT IN S B sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=3
.ends
