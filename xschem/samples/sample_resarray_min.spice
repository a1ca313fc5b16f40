* Smallest resistor array sample
.subckt sample_resarray_min C B G0 VDD VSS
XM0 L0 G0 C VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XR0 L0 B VSS sky130_fd_pr__res_high_po_0p35 L=2.16
.ends
