* RC lowpass for wrdata
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.control
ac dec 2 1e7 1e10
let gain = mag(v(out))
set wr_singlescale
set wr_vecnames
wrdata lowpass_ac.txt v(out) gain
.endc
.end
