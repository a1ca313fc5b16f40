* Odd MIM capacitor row sample
.subckt sample_mim_3x1 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=8
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=8
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=8
.ends
