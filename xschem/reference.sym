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
L 4 -80 -50 -100 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=TRIM4 dir=in}
T {TRIM4} -75 -57 0 0 0.15 0.15 {}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TRIM3 dir=in}
T {TRIM3} -75 -37 0 0 0.15 0.15 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM2 dir=in}
T {TRIM2} -75 -17 0 0 0.15 0.15 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIM1 dir=in}
T {TRIM1} -75 3 0 0 0.15 0.15 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TRIM0 dir=in}
T {TRIM0} -75 23 0 0 0.15 0.15 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=ICG dir=out}
T {ICG} 45 -57 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=IG2 dir=out}
T {IG2} 45 -37 0 0 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=IBS dir=out}
T {IBS} 45 -17 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=I3R dir=out}
T {I3R} 45 3 0 0 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=IP1 dir=out}
T {IP1} 45 23 0 0 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=ISF dir=out}
T {ISF} 45 43 0 0 0.15 0.15 {}
L 4 -20 -80 -20 -100 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDD dir=inout}
T {VDD} -15 -77 0 0 0.15 0.15 {}
L 4 -20 80 -20 100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VSS dir=inout}
T {VSS} -15 65 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
