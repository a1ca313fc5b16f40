* Selector stand-in with known parts and the switch at node B
.subckt selector b c band1 band0 vdd vss
Rswitch b l0 1k
Rleg l0 c 99k
Cb b 0 20f
Cc c 0 30f
.ends
