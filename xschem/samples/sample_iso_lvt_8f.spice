* sample_iso_lvt_8f
.subckt sample_iso_lvt_8f D G S B NW
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8
.ends
