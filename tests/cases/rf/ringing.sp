* parallel RLC kicked by a 1 ns current pulse
I1 0 top pulse(0 1m 5n 10p 10p 1n 1)
R1 top 0 RESISTANCE
L1 top 0 INDUCTANCE
C1 top 0 CAPACITANCE

.control
tran 5p 50n 0 5p
set wr_singlescale
set wr_vecnames
wrdata ringing.txt v(top)
.endc
.end
