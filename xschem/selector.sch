v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=B}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=C}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=BAND1}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=BAND0}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
C {decoder.sym} -200 200 0 0 {name=x1}
C {lab_pin.sym} -280 160 0 0 {name=l1 sig_type=std_logic lab=BAND1}
C {lab_pin.sym} -280 180 0 0 {name=l2 sig_type=std_logic lab=BAND0}
C {lab_pin.sym} -120 170 0 0 {name=l3 sig_type=std_logic lab=G0}
C {lab_pin.sym} -120 190 0 0 {name=l4 sig_type=std_logic lab=G1}
C {lab_pin.sym} -120 210 0 0 {name=l5 sig_type=std_logic lab=G2}
C {lab_pin.sym} -120 230 0 0 {name=l6 sig_type=std_logic lab=G3}
C {lab_pin.sym} -200 100 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M0 L=0.15 W=4 nf=4 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 30 0 0 {name=l10 sig_type=std_logic lab=L0}
C {lab_pin.sym} 80 0 0 0 {name=l11 sig_type=std_logic lab=G0}
C {lab_pin.sym} 120 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 150 0 0 {name=R0 L=28.03 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 120 0 0 {name=l13 sig_type=std_logic lab=L0}
C {lab_pin.sym} 120 180 0 0 {name=l14 sig_type=std_logic lab=C}
C {lab_pin.sym} 100 150 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=14 nf=14 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l16 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 30 0 0 {name=l17 sig_type=std_logic lab=L1}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=G1}
C {lab_pin.sym} 320 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 150 0 0 {name=R1 L=7.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 120 0 0 {name=l20 sig_type=std_logic lab=L1}
C {lab_pin.sym} 320 180 0 0 {name=l21 sig_type=std_logic lab=C}
C {lab_pin.sym} 300 150 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 L=0.15 W=22 nf=22 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} 520 30 0 0 {name=l24 sig_type=std_logic lab=L2}
C {lab_pin.sym} 480 0 0 0 {name=l25 sig_type=std_logic lab=G2}
C {lab_pin.sym} 520 0 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 150 0 0 {name=R2 L=4.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 120 0 0 {name=l27 sig_type=std_logic lab=L2}
C {lab_pin.sym} 520 180 0 0 {name=l28 sig_type=std_logic lab=C}
C {lab_pin.sym} 500 150 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M3 L=0.15 W=46 nf=46 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 720 30 0 0 {name=l31 sig_type=std_logic lab=L3}
C {lab_pin.sym} 680 0 0 0 {name=l32 sig_type=std_logic lab=G3}
C {lab_pin.sym} 720 0 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 150 0 0 {name=R3 L=1.41 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 120 0 0 {name=l34 sig_type=std_logic lab=L3}
C {lab_pin.sym} 720 180 0 0 {name=l35 sig_type=std_logic lab=C}
C {lab_pin.sym} 700 150 0 0 {name=l36 sig_type=std_logic lab=VSS}
