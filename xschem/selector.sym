v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -30 80 -30 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=B dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=C dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=BAND1 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=BAND0 dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {B} -55 -37 0 0 0.15 0.15 {}
T {C} 45 -37 0 0 0.15 0.15 {}
T {BAND1} -55 3 0 0 0.15 0.15 {}
T {BAND0} -55 23 0 0 0.15 0.15 {}
T {VDD} 5 -57 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
