* Pfet mirror sample, two units at 1:2
.subckt sample_mirror_pfet IN OUT S B
XM1 IN IN S B sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=2
XM2 OUT IN S B sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=4
.ends
