* Three-leg resistor array sample, switches at node B
.subckt sample_resarray_3b B C G0 G1 G2 VDD VSS
XM0 L0 G0 B VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XR0 L0 C VSS sky130_fd_pr__res_high_po_0p35 L=5
XM1 L1 G1 B VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=3
XR1 L1 C VSS sky130_fd_pr__res_high_po_0p35 L=12
XM2 L2 G2 B VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2
XR2 L2 C VSS sky130_fd_pr__res_high_po_0p35 L=3
.ends
