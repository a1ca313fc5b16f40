* Smallest MIM capacitor sample
.subckt sample_mim_min TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
