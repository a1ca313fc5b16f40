v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=inout}
T {A} -75 -27 0 0 0.15 0.15 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=GAIN1 dir=in}
T {GAIN1} -75 -7 0 0 0.15 0.15 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=GAIN0 dir=in}
T {GAIN0} -75 13 0 0 0.15 0.15 {}
L 4 -20 -50 -20 -70 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VDD dir=inout}
T {VDD} -15 -47 0 0 0.15 0.15 {}
L 4 -20 50 -20 70 {}
B 5 -22.5 67.5 -17.5 72.5 {name=VSS dir=inout}
T {VSS} -15 35 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -65 0 0 0.2 0.2 {}
