v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 -300 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -160 0 0 {name=l3 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 -160 2 0 {name=l4 sig_type=std_logic lab=VSS}
N 20 -270 20 -230 {lab=B1N}
N 20 -230 20 -190 {lab=B1N}
N 20 -230 80 -230 {lab=B1N}
C {lab_pin.sym} 80 -230 2 0 {name=l5 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 20 -330 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -130 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 0 {name=M3
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 -300 0 0 {name=l8 sig_type=std_logic lab=B0}
C {lab_pin.sym} 180 -300 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 -160 0 0 {name=M4
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 -160 0 0 {name=l10 sig_type=std_logic lab=B0}
C {lab_pin.sym} 180 -160 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 180 -270 180 -230 {lab=B0N}
N 180 -230 180 -190 {lab=B0N}
N 180 -230 240 -230 {lab=B0N}
C {lab_pin.sym} 240 -230 2 0 {name=l12 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 180 -330 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -130 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 -300 0 0 {name=M5
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -300 0 0 {name=l15 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 380 -300 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M6
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 -300 0 0 {name=l17 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 520 -300 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -190 0 0 {name=M7
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 -190 0 0 {name=l19 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 520 -190 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -90 0 0 {name=M8
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 -90 0 0 {name=l21 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 520 -90 2 0 {name=l22 sig_type=std_logic lab=VSS}
N 380 -270 380 -240 {lab=S0N}
N 520 -270 520 -240 {lab=S0N}
N 520 -240 520 -220 {lab=S0N}
N 380 -240 520 -240 {lab=S0N}
N 520 -240 580 -240 {lab=S0N}
N 520 -160 520 -140 {lab=mid0}
N 520 -140 520 -120 {lab=mid0}
C {lab_pin.sym} 520 -140 2 0 {name=l23 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 580 -240 2 0 {name=l24 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 380 -330 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -330 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -60 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 -300 0 0 {name=M9
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -300 0 0 {name=l28 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 680 -300 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M10
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -300 0 0 {name=l30 sig_type=std_logic lab=B0}
C {lab_pin.sym} 820 -300 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -190 0 0 {name=M11
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -190 0 0 {name=l32 sig_type=std_logic lab=B0}
C {lab_pin.sym} 820 -190 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -90 0 0 {name=M12
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -90 0 0 {name=l34 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 820 -90 2 0 {name=l35 sig_type=std_logic lab=VSS}
N 680 -270 680 -240 {lab=S1N}
N 820 -270 820 -240 {lab=S1N}
N 820 -240 820 -220 {lab=S1N}
N 680 -240 820 -240 {lab=S1N}
N 820 -240 880 -240 {lab=S1N}
N 820 -160 820 -140 {lab=mid1}
N 820 -140 820 -120 {lab=mid1}
C {lab_pin.sym} 820 -140 2 0 {name=l36 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 880 -240 2 0 {name=l37 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 680 -330 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -330 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -60 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=M13
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 -300 0 0 {name=l41 sig_type=std_logic lab=B1}
C {lab_pin.sym} 980 -300 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M14
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 -300 0 0 {name=l43 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 1120 -300 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -190 0 0 {name=M15
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 -190 0 0 {name=l45 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 1120 -190 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -90 0 0 {name=M16
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 -90 0 0 {name=l47 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1120 -90 2 0 {name=l48 sig_type=std_logic lab=VSS}
N 980 -270 980 -240 {lab=S2N}
N 1120 -270 1120 -240 {lab=S2N}
N 1120 -240 1120 -220 {lab=S2N}
N 980 -240 1120 -240 {lab=S2N}
N 1120 -240 1180 -240 {lab=S2N}
N 1120 -160 1120 -140 {lab=mid2}
N 1120 -140 1120 -120 {lab=mid2}
C {lab_pin.sym} 1120 -140 2 0 {name=l49 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1180 -240 2 0 {name=l50 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 980 -330 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -330 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -60 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=M17
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1240 -300 0 0 {name=l54 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1280 -300 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M18
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 -300 0 0 {name=l56 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1420 -300 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -190 0 0 {name=M19
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 -190 0 0 {name=l58 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1420 -190 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -90 0 0 {name=M20
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 -90 0 0 {name=l60 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1420 -90 2 0 {name=l61 sig_type=std_logic lab=VSS}
N 1280 -270 1280 -240 {lab=S3N}
N 1420 -270 1420 -240 {lab=S3N}
N 1420 -240 1420 -220 {lab=S3N}
N 1280 -240 1420 -240 {lab=S3N}
N 1420 -240 1480 -240 {lab=S3N}
N 1420 -160 1420 -140 {lab=mid3}
N 1420 -140 1420 -120 {lab=mid3}
C {lab_pin.sym} 1420 -140 2 0 {name=l62 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 1480 -240 2 0 {name=l63 sig_type=std_logic lab=S3N}
C {lab_pin.sym} 1280 -330 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -330 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -60 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=B1}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=B0}
C {opin.sym} -200 -320 0 0 {name=p3 lab=S0N}
C {opin.sym} -200 -280 0 0 {name=p4 lab=S1N}
C {opin.sym} -200 -240 0 0 {name=p5 lab=S2N}
C {opin.sym} -200 -200 0 0 {name=p6 lab=S3N}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p8 lab=VSS}
