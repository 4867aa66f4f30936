v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctat_ota, placed by tools/draw_schematic.py from cells/ctat_ota.spice} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p2 lab=EN_B}
C {iopin.sym} -400 120 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 160 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 200 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 240 0 0 {name=p6 lab=IP_TAIL}
C {iopin.sym} -400 280 0 0 {name=p7 lab=IP_ONB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=F1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=IP_TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=IP_TAIL}
T {pmos input pair, own well at the tail
1 uA tail, long for offset} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l4 lab=F2}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 440 -30 0 1 {name=l6 lab=IP_TAIL}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=IP_TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l8 lab=F1}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VSS}
T {folding sinks, 1 uA each from the ptat bias} 780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 lab=F2}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=M5 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l16 lab=O1}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=IP_ONB}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=F1}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VSS}
T {nmos cascodes} 1620 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M6 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 lab=OUT}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=IP_ONB}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=F2}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M7 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l24 lab=O1}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=O1}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VDD}
T {pmos load mirror, reaches vdd - 0.2 V} -60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=M8 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l28 lab=OUT}
C {lab_pin.sym} 400 260 0 0 {name=l29 lab=O1}
C {lab_pin.sym} 440 230 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 440 260 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MB1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l32 lab=NB}
C {lab_pin.sym} 820 260 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 860 290 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=l35 lab=VSS}
T {bias stack, 1 uA
bottom diode sets the sinks} 780 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=MB2 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l36 lab=IP_ONB}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=IP_ONB}
C {lab_pin.sym} 1280 290 0 1 {name=l38 lab=NB}
C {lab_pin.sym} 1280 260 0 1 {name=l39 lab=VSS}
T {top diode puts the cascode gate two vgs up} 1200 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MOFF1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l40 lab=NB}
C {lab_pin.sym} 1660 260 0 0 {name=l41 lab=EN_B}
C {lab_pin.sym} 1700 290 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l43 lab=VSS}
T {sleep clamp} 1620 170 0 0 0.2 0.2 {}
