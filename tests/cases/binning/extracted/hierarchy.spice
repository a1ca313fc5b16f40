* Hand-written netlist in the form that Magic extracts
.subckt mosrow_4f D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X3 S G D B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
.ends mosrow_4f

.subckt sample_nfet_4f D G S B
Xrow D G S B mosrow_4f
Cw0 B D 3.12e-16
.ends sample_nfet_4f
