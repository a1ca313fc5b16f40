* matched 6 dB T pad at 27 C with the source at 290 K
Vs src 0 dc 0 ac 1
Rs src b1 50 dtemp=-10.15
R1 b1 bmid 16.66666667
R2 bmid 0 66.66666667
R3 bmid b2 16.66666667
Rl b2 0 50

.control
set wr_singlescale
set wr_vecnames
noise v(b2) Vs dec 1 1e8 1e9 1
setplot noise1
wrdata pad_warm_noise.txt all
.endc
.end
