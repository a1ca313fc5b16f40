v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=TRIM4}
C {ipin.sym} -800 -560 0 0 {name=p2 lab=TRIM3}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=TRIM0}
C {opin.sym} -800 -400 0 0 {name=p6 lab=ICG}
C {opin.sym} -800 -360 0 0 {name=p7 lab=IG2}
C {opin.sym} -800 -320 0 0 {name=p8 lab=IBS}
C {opin.sym} -800 -280 0 0 {name=p9 lab=I3R}
C {opin.sym} -800 -240 0 0 {name=p10 lab=IP1}
C {opin.sym} -800 -200 0 0 {name=p11 lab=ISF}
C {iopin.sym} -800 -160 0 0 {name=p12 lab=VDD}
C {iopin.sym} -800 -120 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=4 W=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MN2 L=4 W=32 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=N2}
C {lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=N1}
C {lab_pin.sym} 270 30 0 0 {name=l7 sig_type=std_logic lab=S2}
C {lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=RS1 L=16.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=S2}
C {lab_pin.sym} 500 30 0 0 {name=l10 sig_type=std_logic lab=X1}
C {lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 0 0 0 {name=RS2 L=16.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 -30 0 0 {name=l12 sig_type=std_logic lab=X1}
C {lab_pin.sym} 750 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RS3 L=16.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1000 30 0 0 {name=l16 sig_type=std_logic lab=X2}
C {lab_pin.sym} 980 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 0 0 0 {name=RS4 L=16.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l18 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1250 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP1 L=4 W=160 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MP2 L=4 W=160 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 30 0 0 {name=l25 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1730 0 0 0 {name=l26 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1770 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MSU L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l29 sig_type=std_logic lab=SU}
C {lab_pin.sym} -20 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=MSD L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l33 sig_type=std_logic lab=SU}
C {lab_pin.sym} 230 250 0 0 {name=l34 sig_type=std_logic lab=N1}
C {lab_pin.sym} 270 280 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MST L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l37 sig_type=std_logic lab=N2}
C {lab_pin.sym} 480 250 0 0 {name=l38 sig_type=std_logic lab=SU}
C {lab_pin.sym} 520 280 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 250 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=MNP L=4 W=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l41 sig_type=std_logic lab=N3}
C {lab_pin.sym} 730 250 0 0 {name=l42 sig_type=std_logic lab=N1}
C {lab_pin.sym} 770 280 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 250 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MPD L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 280 0 0 {name=l45 sig_type=std_logic lab=N3}
C {lab_pin.sym} 980 250 0 0 {name=l46 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1020 220 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 250 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 250 0 0 {name=MLCG L=1 W=236 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 280 0 0 {name=l49 sig_type=std_logic lab=ICG}
C {lab_pin.sym} 1230 250 0 0 {name=l50 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1270 220 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 250 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MLG2 L=1 W=97 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l53 sig_type=std_logic lab=IG2}
C {lab_pin.sym} 1480 250 0 0 {name=l54 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1520 220 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 250 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 250 0 0 {name=MLBS L=1 W=48 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 280 0 0 {name=l57 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 1730 250 0 0 {name=l58 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1770 220 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 250 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MLP1 L=4 W=16.5 nf=33 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l61 sig_type=std_logic lab=IP1}
C {lab_pin.sym} -20 500 0 0 {name=l62 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 530 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 500 0 0 {name=MLSF L=4 W=8 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l65 sig_type=std_logic lab=ISF}
C {lab_pin.sym} 230 500 0 0 {name=l66 sig_type=std_logic lab=N1}
C {lab_pin.sym} 270 530 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MT0 L=4 W=6 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l69 sig_type=std_logic lab=D2}
C {lab_pin.sym} 480 500 0 0 {name=l70 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 530 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=MT1 L=4 W=3.5 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 470 0 0 {name=l73 sig_type=std_logic lab=T1}
C {lab_pin.sym} 730 500 0 0 {name=l74 sig_type=std_logic lab=N1}
C {lab_pin.sym} 770 530 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MT2 L=4 W=5.5 nf=11 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l77 sig_type=std_logic lab=T2}
C {lab_pin.sym} 980 500 0 0 {name=l78 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 530 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 500 0 0 {name=MT3 L=4 W=8.5 nf=17 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 470 0 0 {name=l81 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1230 500 0 0 {name=l82 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1270 530 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 500 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MS1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l85 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1480 500 0 0 {name=l86 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1520 530 0 0 {name=l87 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1520 500 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 500 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 470 0 0 {name=l89 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1730 500 0 0 {name=l90 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1770 530 0 0 {name=l91 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1770 500 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MS3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l93 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 750 0 0 {name=l94 sig_type=std_logic lab=E3}
C {lab_pin.sym} 20 780 0 0 {name=l95 sig_type=std_logic lab=T3}
C {lab_pin.sym} 20 750 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 750 0 0 {name=MSD2 L=0.15 W=11.76 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 780 0 0 {name=l97 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 230 750 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 720 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 750 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=MD2 L=2 W=56 nf=28 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 780 0 0 {name=l101 sig_type=std_logic lab=D2}
C {lab_pin.sym} 480 750 0 0 {name=l102 sig_type=std_logic lab=D2}
C {lab_pin.sym} 520 720 0 0 {name=l103 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 520 750 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 750 0 0 {name=MSB L=0.15 W=6.72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 780 0 0 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} 730 750 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 720 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 750 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=MB L=2 W=32 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 780 0 0 {name=l109 sig_type=std_logic lab=I3R}
C {lab_pin.sym} 980 750 0 0 {name=l110 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1020 720 0 0 {name=l111 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 750 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 750 0 0 {name=MSX1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 780 0 0 {name=l113 sig_type=std_logic lab=QX1}
C {lab_pin.sym} 1230 750 0 0 {name=l114 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1270 720 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 750 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=MX1 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 780 0 0 {name=l117 sig_type=std_logic lab=I3R}
C {lab_pin.sym} 1480 750 0 0 {name=l118 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1520 720 0 0 {name=l119 sig_type=std_logic lab=QX1}
C {lab_pin.sym} 1520 750 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 750 0 0 {name=MSX2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 780 0 0 {name=l121 sig_type=std_logic lab=QX2}
C {lab_pin.sym} 1730 750 0 0 {name=l122 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1770 720 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 750 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MX2 L=2 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l125 sig_type=std_logic lab=I3R}
C {lab_pin.sym} -20 1000 0 0 {name=l126 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 970 0 0 {name=l127 sig_type=std_logic lab=QX2}
C {lab_pin.sym} 20 1000 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 1000 0 0 {name=MSX3 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1030 0 0 {name=l129 sig_type=std_logic lab=QX3}
C {lab_pin.sym} 230 1000 0 0 {name=l130 sig_type=std_logic lab=E1}
C {lab_pin.sym} 270 970 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 1000 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MX3 L=2 W=6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1030 0 0 {name=l133 sig_type=std_logic lab=I3R}
C {lab_pin.sym} 480 1000 0 0 {name=l134 sig_type=std_logic lab=D2}
C {lab_pin.sym} 520 970 0 0 {name=l135 sig_type=std_logic lab=QX3}
C {lab_pin.sym} 520 1000 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 1000 0 0 {name=MSL0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1030 0 0 {name=l137 sig_type=std_logic lab=QL0}
C {lab_pin.sym} 730 1000 0 0 {name=l138 sig_type=std_logic lab=B0}
C {lab_pin.sym} 770 970 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 1000 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=ML0 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l141 sig_type=std_logic lab=I3R}
C {lab_pin.sym} 980 1000 0 0 {name=l142 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1020 970 0 0 {name=l143 sig_type=std_logic lab=QL0}
C {lab_pin.sym} 1020 1000 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1000 0 0 {name=MSL1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1030 0 0 {name=l145 sig_type=std_logic lab=QL1}
C {lab_pin.sym} 1230 1000 0 0 {name=l146 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1270 970 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 1000 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=ML1 L=2 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l149 sig_type=std_logic lab=I3R}
C {lab_pin.sym} 1480 1000 0 0 {name=l150 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1520 970 0 0 {name=l151 sig_type=std_logic lab=QL1}
C {lab_pin.sym} 1520 1000 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 1000 0 0 {name=MSL2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 1030 0 0 {name=l153 sig_type=std_logic lab=QL2}
C {lab_pin.sym} 1730 1000 0 0 {name=l154 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1770 970 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 1000 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=ML2 L=2 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1280 0 0 {name=l157 sig_type=std_logic lab=I3R}
C {lab_pin.sym} -20 1250 0 0 {name=l158 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 1220 0 0 {name=l159 sig_type=std_logic lab=QL2}
C {lab_pin.sym} 20 1250 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 1250 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1280 0 0 {name=l161 sig_type=std_logic lab=B0}
C {lab_pin.sym} 230 1250 0 0 {name=l162 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 270 1220 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 1250 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1220 0 0 {name=l165 sig_type=std_logic lab=B0}
C {lab_pin.sym} 480 1250 0 0 {name=l166 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 520 1280 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1250 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 1250 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1280 0 0 {name=l169 sig_type=std_logic lab=B1}
C {lab_pin.sym} 730 1250 0 0 {name=l170 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 770 1220 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 1250 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l173 sig_type=std_logic lab=B1}
C {lab_pin.sym} 980 1250 0 0 {name=l174 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1020 1280 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1250 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1250 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1280 0 0 {name=l177 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1230 1250 0 0 {name=l178 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1270 1220 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 1250 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l181 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1480 1250 0 0 {name=l182 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1520 1280 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1250 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 1250 0 0 {name=MO1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 1280 0 0 {name=l185 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1730 1250 0 0 {name=l186 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1770 1220 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 1250 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MO2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l189 sig_type=std_logic lab=NE1}
C {lab_pin.sym} -20 1500 0 0 {name=l190 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 20 1470 0 0 {name=l191 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 1500 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 1500 0 0 {name=MO3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1470 0 0 {name=l193 sig_type=std_logic lab=NE1}
C {lab_pin.sym} 230 1500 0 0 {name=l194 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 270 1530 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 1500 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MO4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l197 sig_type=std_logic lab=NE1}
C {lab_pin.sym} 480 1500 0 0 {name=l198 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 520 1530 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1500 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 1500 0 0 {name=MOP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1530 0 0 {name=l201 sig_type=std_logic lab=E1}
C {lab_pin.sym} 730 1500 0 0 {name=l202 sig_type=std_logic lab=NE1}
C {lab_pin.sym} 770 1470 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 1500 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MON L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l205 sig_type=std_logic lab=E1}
C {lab_pin.sym} 980 1500 0 0 {name=l206 sig_type=std_logic lab=NE1}
C {lab_pin.sym} 1020 1530 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1500 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1500 0 0 {name=MA1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1530 0 0 {name=l209 sig_type=std_logic lab=NE3}
C {lab_pin.sym} 1230 1500 0 0 {name=l210 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1270 1470 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 1500 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MA2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l213 sig_type=std_logic lab=NE3}
C {lab_pin.sym} 1480 1500 0 0 {name=l214 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1520 1470 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1500 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1500 0 0 {name=MA3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 1470 0 0 {name=l217 sig_type=std_logic lab=NE3}
C {lab_pin.sym} 1730 1500 0 0 {name=l218 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1770 1530 0 0 {name=l219 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1770 1500 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MA4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l221 sig_type=std_logic lab=A3}
C {lab_pin.sym} -20 1750 0 0 {name=l222 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 20 1780 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1750 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 1750 0 0 {name=MAP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1780 0 0 {name=l225 sig_type=std_logic lab=E3}
C {lab_pin.sym} 230 1750 0 0 {name=l226 sig_type=std_logic lab=NE3}
C {lab_pin.sym} 270 1720 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 1750 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1750 0 0 {name=MAN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1720 0 0 {name=l229 sig_type=std_logic lab=E3}
C {lab_pin.sym} 480 1750 0 0 {name=l230 sig_type=std_logic lab=NE3}
C {lab_pin.sym} 520 1780 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1750 0 0 {name=l232 sig_type=std_logic lab=VSS}
