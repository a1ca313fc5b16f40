v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=B1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B0 dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=S0N dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=S1N dir=out}
B 5 77.5 7.5 82.5 12.5 {name=S2N dir=out}
B 5 77.5 27.5 82.5 32.5 {name=S3N dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
T {B1} -55 -46 0 0 0.15 0.15 {}
T {B0} -55 -26 0 0 0.15 0.15 {}
T {S0N} 55 -36 0 1 0.15 0.15 {}
T {S1N} 55 -16 0 1 0.15 0.15 {}
T {S2N} 55 4 0 1 0.15 0.15 {}
T {S3N} 55 24 0 1 0.15 0.15 {}
T {VDD} 5 -78 0 0 0.15 0.15 {}
T {VSS} 5 64 0 0 0.15 0.15 {}
