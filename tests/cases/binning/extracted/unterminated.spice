* Hand-written netlist in the form that Magic extracts
.subckt sample_nfet_4f D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X2 S S S B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=1.065 ps=9.58 w=1 l=0.15
X3 D G S B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X4 S G D B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X5 S S S B sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0 ps=0 w=1 l=0.15
Cw0 B D 3.12e-16
Cw1 B G 4.87e-16
Cw2 B S 4.05e-16
Cw3 D G 2.96e-16
Cw4 D S 8.63e-16
Cw5 G S 1.88e-16
