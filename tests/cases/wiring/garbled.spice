* A wiring capacitor with no value
.subckt two_nets A B
Cw0 A B
.ends two_nets
