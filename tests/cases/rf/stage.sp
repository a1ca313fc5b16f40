* common-source stage at 290 K
.lib KIT tt
.temp 16.85
Vdd vdd 0 1.8
Vg bias 0 0.8

* stage between ports
V1 a1 0 dc 0 ac 1 portnum 1 z0 50
Ca1 a1 agate 20p
Ra1 bias agate 2k
Xa1 adrain agate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8
Ra2 vdd adrain 100
Ca2 adrain a2 20p
V2 a2 0 dc 0 ac 0 portnum 2 z0 50

* stage between resistors
Vs src 0 dc 0 ac 1
Rs src b1 50
C1 b1 gate 20p
R1 bias gate 2k
X1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8
R2 vdd drain 100
C2 drain b2 20p
Rl b2 0 50

.control
set wr_singlescale
set wr_vecnames
sp dec 2 1e9 1e10 1
wrdata stage_sp.txt S_2_1 S_1_1 NF
noise v(b2) Vs dec 2 1e9 1e10 1
setplot noise1
wrdata stage_noise.txt all
ac dec 2 1e9 1e10
wrdata stage_ac.txt v(b1) v(b2)
.endc
.end
