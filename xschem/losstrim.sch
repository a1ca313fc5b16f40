v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=A}
C {ipin.sym} -800 -560 0 0 {name=p2 lab=GAIN1}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=GAIN0}
C {iopin.sym} -800 -480 0 0 {name=p4 lab=VDD}
C {iopin.sym} -800 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CRA W=45 L=45 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=RA}
C {decoder.sym} 250 0 0 0 {name=x1}
C {lab_pin.sym} 170 -40 0 0 {name=l3 sig_type=std_logic lab=GAIN1}
C {lab_pin.sym} 170 -20 0 0 {name=l4 sig_type=std_logic lab=GAIN0}
C {lab_pin.sym} 330 -30 0 0 {name=l5 sig_type=std_logic lab=K0N}
C {lab_pin.sym} 330 -10 0 0 {name=l6 sig_type=std_logic lab=K1N}
C {lab_pin.sym} 330 10 0 0 {name=l7 sig_type=std_logic lab=K2N}
C {lab_pin.sym} 330 30 0 0 {name=l8 sig_type=std_logic lab=K3N}
C {lab_pin.sym} 250 -100 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 100 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 0 0 0 {name=R0 L=0.75 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=RA}
C {lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=L0}
C {lab_pin.sym} 480 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M0 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l14 sig_type=std_logic lab=L0}
C {lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=K0}
C {lab_pin.sym} 770 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MI0P L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l18 sig_type=std_logic lab=K0}
C {lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=K0N}
C {lab_pin.sym} 1020 -30 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=MI0N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l22 sig_type=std_logic lab=K0}
C {lab_pin.sym} 1230 0 0 0 {name=l23 sig_type=std_logic lab=K0N}
C {lab_pin.sym} 1270 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 0 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 0 0 0 {name=R1 L=1.83 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l26 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1500 30 0 0 {name=l27 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1480 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l29 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1730 0 0 0 {name=l30 sig_type=std_logic lab=K1}
C {lab_pin.sym} 1770 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MI1P L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l33 sig_type=std_logic lab=K1}
C {lab_pin.sym} -20 250 0 0 {name=l34 sig_type=std_logic lab=K1N}
C {lab_pin.sym} 20 220 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=MI1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l37 sig_type=std_logic lab=K1}
C {lab_pin.sym} 230 250 0 0 {name=l38 sig_type=std_logic lab=K1N}
C {lab_pin.sym} 270 280 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 250 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 250 0 0 {name=R2 L=4.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 220 0 0 {name=l41 sig_type=std_logic lab=RA}
C {lab_pin.sym} 500 280 0 0 {name=l42 sig_type=std_logic lab=L2}
C {lab_pin.sym} 480 250 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=M2 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l44 sig_type=std_logic lab=L2}
C {lab_pin.sym} 730 250 0 0 {name=l45 sig_type=std_logic lab=K2}
C {lab_pin.sym} 770 280 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 250 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MI2P L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 280 0 0 {name=l48 sig_type=std_logic lab=K2}
C {lab_pin.sym} 980 250 0 0 {name=l49 sig_type=std_logic lab=K2N}
C {lab_pin.sym} 1020 220 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 250 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 250 0 0 {name=MI2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 220 0 0 {name=l52 sig_type=std_logic lab=K2}
C {lab_pin.sym} 1230 250 0 0 {name=l53 sig_type=std_logic lab=K2N}
C {lab_pin.sym} 1270 280 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 250 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 250 0 0 {name=R3 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 220 0 0 {name=l56 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1500 280 0 0 {name=l57 sig_type=std_logic lab=L3}
C {lab_pin.sym} 1480 250 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 250 0 0 {name=M3 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 220 0 0 {name=l59 sig_type=std_logic lab=L3}
C {lab_pin.sym} 1730 250 0 0 {name=l60 sig_type=std_logic lab=K3}
C {lab_pin.sym} 1770 280 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 250 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MI3P L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l63 sig_type=std_logic lab=K3}
C {lab_pin.sym} -20 500 0 0 {name=l64 sig_type=std_logic lab=K3N}
C {lab_pin.sym} 20 470 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 500 0 0 {name=MI3N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l67 sig_type=std_logic lab=K3}
C {lab_pin.sym} 230 500 0 0 {name=l68 sig_type=std_logic lab=K3N}
C {lab_pin.sym} 270 530 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 500 0 0 {name=l70 sig_type=std_logic lab=VSS}
