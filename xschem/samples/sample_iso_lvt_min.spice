* sample_iso_lvt_min
.subckt sample_iso_lvt_min D G S B NW
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
.ends
