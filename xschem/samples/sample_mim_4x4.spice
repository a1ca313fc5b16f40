* Large MIM capacitor array sample
.subckt sample_mim_4x4 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC11 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC12 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC13 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC14 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC15 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC16 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
