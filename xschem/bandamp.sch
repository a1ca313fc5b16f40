v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=RFIN}
C {ipin.sym} -800 -560 0 0 {name=p2 lab=BAND1}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=BAND0}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=TRIM4}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -800 -360 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -800 -320 0 0 {name=p8 lab=TRIM0}
C {ipin.sym} -800 -280 0 0 {name=p9 lab=GAIN1}
C {ipin.sym} -800 -240 0 0 {name=p10 lab=GAIN0}
C {opin.sym} -800 -200 0 0 {name=p11 lab=RFOUT}
C {iopin.sym} -800 -160 0 0 {name=p12 lab=VDD}
C {iopin.sym} -800 -120 0 0 {name=p13 lab=VSS}
C {amplifier.sym} 0 0 0 0 {name=xamp}
C {lab_pin.sym} -100 -100 0 0 {name=l1 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} -100 -80 0 0 {name=l2 sig_type=std_logic lab=BAND1}
C {lab_pin.sym} -100 -60 0 0 {name=l3 sig_type=std_logic lab=BAND0}
C {lab_pin.sym} -100 -40 0 0 {name=l4 sig_type=std_logic lab=GAIN1}
C {lab_pin.sym} -100 -20 0 0 {name=l5 sig_type=std_logic lab=GAIN0}
C {lab_pin.sym} -100 0 0 0 {name=l6 sig_type=std_logic lab=ICG}
C {lab_pin.sym} -100 20 0 0 {name=l7 sig_type=std_logic lab=IG2}
C {lab_pin.sym} -100 40 0 0 {name=l8 sig_type=std_logic lab=IBS}
C {lab_pin.sym} -100 60 0 0 {name=l9 sig_type=std_logic lab=I3R}
C {lab_pin.sym} -100 80 0 0 {name=l10 sig_type=std_logic lab=IP1}
C {lab_pin.sym} -100 100 0 0 {name=l11 sig_type=std_logic lab=ISF}
C {lab_pin.sym} 100 -100 0 0 {name=l12 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} -20 -150 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {reference.sym} 250 0 0 0 {name=xref}
C {lab_pin.sym} 150 -50 0 0 {name=l15 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 150 -30 0 0 {name=l16 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 150 -10 0 0 {name=l17 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 150 10 0 0 {name=l18 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 150 30 0 0 {name=l19 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 350 -50 0 0 {name=l20 sig_type=std_logic lab=ICG}
C {lab_pin.sym} 350 -30 0 0 {name=l21 sig_type=std_logic lab=IG2}
C {lab_pin.sym} 350 -10 0 0 {name=l22 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 350 10 0 0 {name=l23 sig_type=std_logic lab=I3R}
C {lab_pin.sym} 350 30 0 0 {name=l24 sig_type=std_logic lab=IP1}
C {lab_pin.sym} 350 50 0 0 {name=l25 sig_type=std_logic lab=ISF}
C {lab_pin.sym} 230 -100 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 100 0 0 {name=l27 sig_type=std_logic lab=VSS}
