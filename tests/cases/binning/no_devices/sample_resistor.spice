* sample_resistor
.subckt sample_resistor A B VSUB
XR1 A B VSUB sky130_fd_pr__res_xhigh_po_0p35 L=3.5
.ends
