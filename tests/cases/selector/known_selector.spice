* Selector stand-in with known parts for the measurement test
.subckt selector b c band1 band0 vdd vss
Rswitch l0 c 1k
Rleg b l0 99k
Cb b 0 20f
Cc c 0 30f
.ends
