* Hand-written netlist in the form that Magic extracts
.subckt sample_pfet_3f G D S B
X0 S G D B sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 D D D B sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.3465 ps=3.63
+ w=0.42 l=0.15
X2 D G S B sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 S G D B sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 S S S B sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0 ps=0 w=0.42 l=0.15
Cw0 B D 1.94e-16
Cw1 B G 1.21e-16
Cw2 B untied_substrate 1.71e-15
Cw3 D G 7.3e-17
Cw4 D S 2.16e-16
Cw5 G S 4.4e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends sample_pfet_3f
