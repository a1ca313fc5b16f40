v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 40 100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=A dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=B dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=C dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=BAND1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=BAND0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VPB dir=in}
B 5 97.5 37.5 102.5 42.5 {name=VRA dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {A} -75 -67 0 0 0.15 0.15 {}
T {B} 65 -67 0 0 0.15 0.15 {}
T {C} 65 -47 0 0 0.15 0.15 {}
T {BAND1} -75 -7 0 0 0.15 0.15 {}
T {BAND0} -75 13 0 0 0.15 0.15 {}
T {VPB} -75 33 0 0 0.15 0.15 {}
T {VRA} 50 33 0 0 0.15 0.15 {}
T {VDD} 5 -77 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
