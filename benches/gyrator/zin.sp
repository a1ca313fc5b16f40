* Gyrator input impedance
.lib %library% tt
.include %netlist%

* supplies and band code
vdd vdd 0 1.8
vss vss 0 0
vband1 band1 0 %band1%
vband0 band0 0 %band0%

* I1 gate from a diode of M5's size
ipb vpb 0 200u
xpb vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 %diode%

* M3 current, which M1 and Mp leave in node A in the amplifier
i3 a 0 200u

* VRA follows node A at DC through the choke, so R_A carries no bias current,
* and the large capacitor holds VRA at AC ground
lra a vra 1
cra vra 0 1

* 1 A probe into node A
iin 0 a dc 0 ac 1

xg a b c band1 band0 vpb vra vdd vss gyrator

.control
op
let node_a = v(a)
let node_b = v(b)
let node_c = v(c)
print node_a node_b node_c
%probes%
ac dec %points% %start% %stop%
set wr_vecnames
set wr_singlescale
wrdata %data% v(a)
.endc
.end
