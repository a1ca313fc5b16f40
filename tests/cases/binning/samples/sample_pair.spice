* sample_pair
.subckt sample_pair D1 D2 G S B VDD
XM1 D1 G S B sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4
XM2 D2 G VDD VDD sky130_fd_pr__pfet_01v8
+ L=0.18 W=8 nf=4 ad='int((4 + 1)/2) * 8 / 4 * 0.29'
XR1 D1 D2 VDD sky130_fd_pr__res_xhigh_po_0p35 L=3.5
.ends
