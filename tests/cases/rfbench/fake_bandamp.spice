* Known amplifier for the rf testbench
* A 10 mS transconductor loads a parallel RLC at node A (1 kohm, 5 nH and
* 3.5 pF, so 1.2030 GHz and Q 26.5), and a unit buffer drives RFOUT through
* 50 ohm. RFIN is terminated by 50 ohm. The code pins sit on 1 Mohm, and the
* supply draws exactly 1 mA through 1.8 kohm at 1.8 V.
.subckt amplifier RFIN BAND1 BAND0 GAIN1 GAIN0 RFOUT VDD VSS
rin RFIN VSS 50
gm VSS A RFIN VSS 10m
rp A VSS 1k
lp A VSS 5n
cp A VSS 3.5p
ebuf O VSS A VSS 1
rout O RFOUT 50
rsup VDD VSS 1.8k
rb1 BAND1 VSS 1meg
rb0 BAND0 VSS 1meg
rg1 GAIN1 VSS 1meg
rg0 GAIN0 VSS 1meg
.ends
.subckt bandamp RFIN BAND1 BAND0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GAIN1 GAIN0 RFOUT VDD VSS
xamp RFIN BAND1 BAND0 GAIN1 GAIN0 RFOUT VDD VSS amplifier
rt4 TRIM4 VSS 1meg
rt3 TRIM3 VSS 1meg
rt2 TRIM2 VSS 1meg
rt1 TRIM1 VSS 1meg
rt0 TRIM0 VSS 1meg
.ends
