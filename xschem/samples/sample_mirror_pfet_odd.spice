* Odd-ratio pfet mirror sample, 1:3
.subckt sample_mirror_pfet_odd IN OUT S B
XM1 IN IN S B sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XM2 OUT IN S B sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=3
.ends
