* Two nets with known wiring capacitors
.subckt two_nets A B
Cw0 A B 1e-15
Cw1 A VSS 2e-15
Cw2 B VSS 1e-15
.ends two_nets
