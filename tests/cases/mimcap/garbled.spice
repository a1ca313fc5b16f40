* A MIM sample netlist whose wiring capacitor value is garbled
.subckt sample_mim_min TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 BOT TOP 5.9O31e-16
.ends sample_mim_min
