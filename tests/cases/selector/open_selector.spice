* Selector stand-in whose leg is open, so no on-resistance can be read
.subckt selector b c band1 band0 vdd vss
Rswitch l0 c 1k
Cb b 0 20f
Cc c 0 30f
.ends
