* Known amplifier for the rf testbench
* A 10 mS transconductor loads a parallel RLC at node A (1 kohm, 5 nH and
* 3.5 pF, so 1.2030 GHz and Q 26.5), and a unit buffer drives RFOUT through
* 50 ohm. RFIN is terminated by 50 ohm. The bias pins sit on resistors.
.subckt amplifier RFIN BAND1 BAND0 GAIN1 GAIN0 ICG IG2 IBS I3R IP1 ISF RFOUT VDD VSS
rin RFIN VSS 50
gm VSS A RFIN VSS 10m
rp A VSS 1k
lp A VSS 5n
cp A VSS 3.5p
ebuf O VSS A VSS 1
rout O RFOUT 50
ricg ICG VSS 10k
rig2 IG2 VSS 10k
ribs IBS VSS 10k
ri3r I3R VSS 10k
rip1 IP1 VDD 10k
risf ISF VDD 10k
rb1 BAND1 VSS 1meg
rb0 BAND0 VSS 1meg
rg1 GAIN1 VSS 1meg
rg0 GAIN0 VSS 1meg
.ends
.subckt bandamp RFIN BAND1 BAND0 GAIN1 GAIN0 ICG IG2 IBS I3R IP1 ISF RFOUT VDD VSS
xamp RFIN BAND1 BAND0 GAIN1 GAIN0 ICG IG2 IBS I3R IP1 ISF RFOUT VDD VSS amplifier
.ends
