* series RC and shunt R between 50 ohm ports

* network between ports
V1 a1 0 dc 0 ac 1 portnum 1 z0 50
Ca1 a1 amid 2p
Ra1 amid a2 30
Ra2 a2 0 100
V2 a2 0 dc 0 ac 0 portnum 2 z0 50

* network between resistors
Vs src 0 dc 0 ac 1
Rs src b1 50
C1 b1 bmid 2p
R1 bmid b2 30
R2 b2 0 100
Rl b2 0 50

.control
set wr_singlescale
set wr_vecnames
sp dec 5 1e8 1e10
wrdata network_sp.txt S_2_1 S_1_1
ac dec 5 1e8 1e10
wrdata network_ac.txt v(b1) v(b2)
.endc
.end
