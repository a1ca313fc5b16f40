v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=RFIN}
C {ipin.sym} -800 -560 0 0 {name=p2 lab=BAND1}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=BAND0}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=GAIN1}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=GAIN0}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=ICG}
C {ipin.sym} -800 -360 0 0 {name=p7 lab=IG2}
C {ipin.sym} -800 -320 0 0 {name=p8 lab=IBS}
C {ipin.sym} -800 -280 0 0 {name=p9 lab=I3R}
C {opin.sym} -800 -240 0 0 {name=p10 lab=IP1}
C {opin.sym} -800 -200 0 0 {name=p11 lab=ISF}
C {opin.sym} -800 -160 0 0 {name=p12 lab=RFOUT}
C {iopin.sym} -800 -120 0 0 {name=p13 lab=VDD}
C {iopin.sym} -800 -80 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ICG}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M1R L=0.5 W=3.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=ICG}
C {lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=ICG}
C {lab_pin.sym} 270 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 W=31 L=31 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=ICG}
C {lab_pin.sym} 500 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M2 L=0.3 W=300 nf=25 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 730 0 0 0 {name=l12 sig_type=std_logic lab=IG2}
C {lab_pin.sym} 770 30 0 0 {name=l13 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 770 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M2R L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l15 sig_type=std_logic lab=IG2}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=IG2}
C {lab_pin.sym} 1020 30 0 0 {name=l17 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 0 0 0 {name=RG2 L=11.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l19 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1250 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C2 W=31 L=31 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l22 sig_type=std_logic lab=IG2}
C {lab_pin.sym} 1500 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 0 0 0 {name=MP L=3 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 30 0 0 {name=l24 sig_type=std_logic lab=A}
C {lab_pin.sym} 1730 0 0 0 {name=l25 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1770 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=CP W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 0 220 0 0 {name=l28 sig_type=std_logic lab=NP}
C {lab_pin.sym} 0 280 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 250 0 0 {name=RI1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 250 220 0 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 250 280 0 0 {name=l31 sig_type=std_logic lab=BG}
C {lab_pin.sym} 230 250 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 250 0 0 {name=M3R L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 250 0 0 {name=l34 sig_type=std_logic lab=BG}
C {lab_pin.sym} 520 280 0 0 {name=l35 sig_type=std_logic lab=AR}
C {lab_pin.sym} 520 250 0 0 {name=l36 sig_type=std_logic lab=AR}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=MK L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l37 sig_type=std_logic lab=AR}
C {lab_pin.sym} 730 250 0 0 {name=l38 sig_type=std_logic lab=I3R}
C {lab_pin.sym} 770 280 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 250 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MKR L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l41 sig_type=std_logic lab=I3R}
C {lab_pin.sym} 980 250 0 0 {name=l42 sig_type=std_logic lab=I3R}
C {lab_pin.sym} 1020 280 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 250 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 250 0 0 {name=RI2 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 220 0 0 {name=l45 sig_type=std_logic lab=A}
C {lab_pin.sym} 1250 280 0 0 {name=l46 sig_type=std_logic lab=AI}
C {lab_pin.sym} 1230 250 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MT L=0.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l48 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1480 250 0 0 {name=l49 sig_type=std_logic lab=IP1}
C {lab_pin.sym} 1520 220 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 250 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 250 0 0 {name=ME1 L=2 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 280 0 0 {name=l52 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1730 250 0 0 {name=l53 sig_type=std_logic lab=AR}
C {lab_pin.sym} 1770 220 0 0 {name=l54 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1770 250 0 0 {name=l55 sig_type=std_logic lab=TL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=ME2 L=2 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l56 sig_type=std_logic lab=N2}
C {lab_pin.sym} -20 500 0 0 {name=l57 sig_type=std_logic lab=AI}
C {lab_pin.sym} 20 470 0 0 {name=l58 sig_type=std_logic lab=TL}
C {lab_pin.sym} 20 500 0 0 {name=l59 sig_type=std_logic lab=TL}
C {sky130_fd_pr/nfet_01v8.sym} 250 500 0 0 {name=MN1 L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l60 sig_type=std_logic lab=N1}
C {lab_pin.sym} 230 500 0 0 {name=l61 sig_type=std_logic lab=N1}
C {lab_pin.sym} 270 530 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 500 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MN2 L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l64 sig_type=std_logic lab=N2}
C {lab_pin.sym} 480 500 0 0 {name=l65 sig_type=std_logic lab=N2}
C {lab_pin.sym} 520 530 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 500 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=MN3 L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 470 0 0 {name=l68 sig_type=std_logic lab=NX}
C {lab_pin.sym} 730 500 0 0 {name=l69 sig_type=std_logic lab=N1}
C {lab_pin.sym} 770 530 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 500 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MN4 L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l72 sig_type=std_logic lab=NP}
C {lab_pin.sym} 980 500 0 0 {name=l73 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 530 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 500 0 0 {name=MQ1 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 530 0 0 {name=l76 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1230 500 0 0 {name=l77 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1270 470 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 500 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MQ2 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=l80 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1480 500 0 0 {name=l81 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1520 470 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 500 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 500 0 0 {name=M4 L=0.15 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 470 0 0 {name=l84 sig_type=std_logic lab=B}
C {lab_pin.sym} 1730 500 0 0 {name=l85 sig_type=std_logic lab=A}
C {lab_pin.sym} 1770 530 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 500 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=M3 L=0.15 W=30 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l89 sig_type=std_logic lab=C}
C {lab_pin.sym} 20 780 0 0 {name=l90 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 750 0 0 {name=l91 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 250 750 0 0 {name=M5 L=0.2 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 780 0 0 {name=l92 sig_type=std_logic lab=B}
C {lab_pin.sym} 230 750 0 0 {name=l93 sig_type=std_logic lab=IP1}
C {lab_pin.sym} 270 720 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 750 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=M5R L=0.2 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 780 0 0 {name=l96 sig_type=std_logic lab=IP1}
C {lab_pin.sym} 480 750 0 0 {name=l97 sig_type=std_logic lab=IP1}
C {lab_pin.sym} 520 720 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 750 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 750 0 0 {name=CB W=1 L=1 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 750 720 0 0 {name=l100 sig_type=std_logic lab=B}
C {lab_pin.sym} 750 780 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 750 0 0 {name=C5 W=22 L=22 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 1000 720 0 0 {name=l102 sig_type=std_logic lab=IP1}
C {lab_pin.sym} 1000 780 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {selector.sym} 1250 750 0 0 {name=xsel}
C {lab_pin.sym} 1170 720 0 0 {name=l104 sig_type=std_logic lab=B}
C {lab_pin.sym} 1330 720 0 0 {name=l105 sig_type=std_logic lab=C}
C {lab_pin.sym} 1170 760 0 0 {name=l106 sig_type=std_logic lab=BAND1}
C {lab_pin.sym} 1170 780 0 0 {name=l107 sig_type=std_logic lab=BAND0}
C {lab_pin.sym} 1250 670 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1250 830 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {losstrim.sym} 1500 750 0 0 {name=xtrim}
C {lab_pin.sym} 1400 730 0 0 {name=l110 sig_type=std_logic lab=A}
C {lab_pin.sym} 1400 750 0 0 {name=l111 sig_type=std_logic lab=GAIN1}
C {lab_pin.sym} 1400 770 0 0 {name=l112 sig_type=std_logic lab=GAIN0}
C {lab_pin.sym} 1480 680 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 820 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 750 0 0 {name=CC W=22 L=22 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 1750 720 0 0 {name=l115 sig_type=std_logic lab=A}
C {lab_pin.sym} 1750 780 0 0 {name=l116 sig_type=std_logic lab=G6}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=RBS L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l117 sig_type=std_logic lab=G6}
C {lab_pin.sym} 0 1030 0 0 {name=l118 sig_type=std_logic lab=IBS}
C {lab_pin.sym} -20 1000 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 1000 0 0 {name=M6 L=0.15 W=30 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l120 sig_type=std_logic lab=X}
C {lab_pin.sym} 230 1000 0 0 {name=l121 sig_type=std_logic lab=G6}
C {lab_pin.sym} 270 1030 0 0 {name=l122 sig_type=std_logic lab=O}
C {lab_pin.sym} 270 1000 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=M7 L=0.15 W=36 nf=18 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l124 sig_type=std_logic lab=O}
C {lab_pin.sym} 480 1000 0 0 {name=l125 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 1030 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1000 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 1000 0 0 {name=MS L=0.3 W=72 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1030 0 0 {name=l128 sig_type=std_logic lab=X}
C {lab_pin.sym} 730 1000 0 0 {name=l129 sig_type=std_logic lab=ISF}
C {lab_pin.sym} 770 970 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 1000 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MSR L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l132 sig_type=std_logic lab=ISF}
C {lab_pin.sym} 980 1000 0 0 {name=l133 sig_type=std_logic lab=ISF}
C {lab_pin.sym} 1020 970 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1000 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 1000 0 0 {name=RB L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 970 0 0 {name=l136 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 1250 1030 0 0 {name=l137 sig_type=std_logic lab=NB7}
C {lab_pin.sym} 1230 1000 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M7R L=0.15 W=0.48 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l139 sig_type=std_logic lab=NB7}
C {lab_pin.sym} 1480 1000 0 0 {name=l140 sig_type=std_logic lab=NB7}
C {lab_pin.sym} 1520 1030 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1750 1000 0 0 {name=ROUT W=10 L=1.66 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 970 0 0 {name=l143 sig_type=std_logic lab=O}
C {lab_pin.sym} 1750 1030 0 0 {name=l144 sig_type=std_logic lab=RFOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=CS W=15 L=15 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 2000 970 0 0 {name=l145 sig_type=std_logic lab=ISF}
C {lab_pin.sym} 2000 1030 0 0 {name=l146 sig_type=std_logic lab=VDD}
