v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=B}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=C}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=BAND1}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=BAND0}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=VPB}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=VRA}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 20 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M4 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M3 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=C}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 0 0 {name=RA L=1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 800 30 0 0 {name=l16 sig_type=std_logic lab=VRA}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {selector.sym} 1000 0 0 0 {name=xsel}
C {lab_pin.sym} 920 -30 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 1080 -30 0 0 {name=l19 sig_type=std_logic lab=C}
C {lab_pin.sym} 920 10 0 0 {name=l20 sig_type=std_logic lab=BAND1}
C {lab_pin.sym} 920 30 0 0 {name=l21 sig_type=std_logic lab=BAND0}
C {lab_pin.sym} 1000 -80 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 80 0 0 {name=l23 sig_type=std_logic lab=VSS}
