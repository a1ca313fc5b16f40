* matched 6 dB T pad at 290 K
.temp 16.85

* pad between ports
V1 a1 0 dc 0 ac 1 portnum 1 z0 50
Ra1 a1 amid 16.66666667
Ra2 amid 0 66.66666667
Ra3 amid a2 16.66666667
V2 a2 0 dc 0 ac 0 portnum 2 z0 50

* pad between resistors
Vs src 0 dc 0 ac 1
Rs src b1 50
R1 b1 bmid 16.66666667
R2 bmid 0 66.66666667
R3 bmid b2 16.66666667
Rl b2 0 50

.control
set wr_singlescale
set wr_vecnames
sp dec 1 1e8 1e9 1
wrdata pad_sp.txt S_2_1 NF
noise v(b2) Vs dec 1 1e8 1e9 1
setplot noise1
wrdata pad_noise.txt all
.endc
.end
