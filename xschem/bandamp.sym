v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -80 -90 -100 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=RFIN dir=in}
T {RFIN} -75 -97 0 0 0.15 0.15 {}
L 4 -80 -70 -100 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=BAND1 dir=in}
T {BAND1} -75 -77 0 0 0.15 0.15 {}
L 4 -80 -50 -100 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=BAND0 dir=in}
T {BAND0} -75 -57 0 0 0.15 0.15 {}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TRIM4 dir=in}
T {TRIM4} -75 -37 0 0 0.15 0.15 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM3 dir=in}
T {TRIM3} -75 -17 0 0 0.15 0.15 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIM2 dir=in}
T {TRIM2} -75 3 0 0 0.15 0.15 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TRIM1 dir=in}
T {TRIM1} -75 23 0 0 0.15 0.15 {}
L 4 -80 50 -100 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=TRIM0 dir=in}
T {TRIM0} -75 43 0 0 0.15 0.15 {}
L 4 -80 70 -100 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=GAIN1 dir=in}
T {GAIN1} -75 63 0 0 0.15 0.15 {}
L 4 -80 90 -100 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=GAIN0 dir=in}
T {GAIN0} -75 83 0 0 0.15 0.15 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=RFOUT dir=out}
T {RFOUT} 45 -97 0 0 0.15 0.15 {}
L 4 -20 -120 -20 -140 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=VDD dir=inout}
T {VDD} -15 -117 0 0 0.15 0.15 {}
L 4 -20 120 -20 140 {}
B 5 -22.5 137.5 -17.5 142.5 {name=VSS dir=inout}
T {VSS} -15 105 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
