v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 -80 -100 -100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=RFIN dir=in}
T {RFIN} -75 -107 0 0 0.15 0.15 {}
L 4 -80 -80 -100 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=BAND1 dir=in}
T {BAND1} -75 -87 0 0 0.15 0.15 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BAND0 dir=in}
T {BAND0} -75 -67 0 0 0.15 0.15 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=GAIN1 dir=in}
T {GAIN1} -75 -47 0 0 0.15 0.15 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GAIN0 dir=in}
T {GAIN0} -75 -27 0 0 0.15 0.15 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ICG dir=in}
T {ICG} -75 -7 0 0 0.15 0.15 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IG2 dir=in}
T {IG2} -75 13 0 0 0.15 0.15 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IBS dir=in}
T {IBS} -75 33 0 0 0.15 0.15 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=I3R dir=in}
T {I3R} -75 53 0 0 0.15 0.15 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IP1 dir=out}
T {IP1} -75 73 0 0 0.15 0.15 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ISF dir=out}
T {ISF} -75 93 0 0 0.15 0.15 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=RFOUT dir=out}
T {RFOUT} 45 -107 0 0 0.15 0.15 {}
L 4 -20 -130 -20 -150 {}
B 5 -22.5 -152.5 -17.5 -147.5 {name=VDD dir=inout}
T {VDD} -15 -127 0 0 0.15 0.15 {}
L 4 -20 130 -20 150 {}
B 5 -22.5 147.5 -17.5 152.5 {name=VSS dir=inout}
T {VSS} -15 115 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -145 0 0 0.2 0.2 {}
