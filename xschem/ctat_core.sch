v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctat_core, placed by tools/draw_schematic.py from cells/ctat_core.spice} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p2 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=EN_B}
C {iopin.sym} -400 160 0 0 {name=p4 lab=PC}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VBE}
C {iopin.sym} -400 240 0 0 {name=p6 lab=IP_FS}
C {iopin.sym} -400 280 0 0 {name=p7 lab=PGC}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VRC}
C {iopin.sym} -400 360 0 0 {name=p9 lab=IC_SUM}
C {iopin.sym} -400 400 0 0 {name=p10 lab=IC_HOT}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q3 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=VBE}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VBE}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {vbe, biased by a 2 uA ptat copy into VBE} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MPP w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l4 lab=SP}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=PGC}
C {lab_pin.sym} 440 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VDD}
T {pass device and r_c
same unit as the ptat mirror, so pgc sits near pg} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPPC w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l8 lab=VRC}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=PC}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=SP}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VDD}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RC w=0.5u l=540u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l12 lab=VRC}
C {lab_pin.sym} 1260 30 0 0 {name=l13 lab=VSS}
T {about 270k, sets i_c and with r_p the linear tc} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CC w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l14 lab=CM}
C {lab_pin.sym} 1680 30 0 0 {name=l15 lab=VRC}
T {miller compensation with nulling resistor
0.6 pF, 20 um square of mim; more slows the wake through the r_c node} 1620 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RZ w=0.5u l=300u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l16 lab=PGC}
C {lab_pin.sym} 2100 30 0 0 {name=l17 lab=CM}
T {above 1/gm of the pass device, puts the zero in the left half plane} 2040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MC1 w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=SC1}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=PGC}
C {lab_pin.sym} 20 230 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l21 lab=VDD}
T {ctat copies
sum share} -60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MC1C w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l22 lab=IC_SUM}
C {lab_pin.sym} 400 260 0 0 {name=l23 lab=PC}
C {lab_pin.sym} 440 230 0 1 {name=l24 lab=SC1}
C {lab_pin.sym} 440 260 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MC2 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l26 lab=SC2}
C {lab_pin.sym} 820 260 0 0 {name=l27 lab=PGC}
C {lab_pin.sym} 860 230 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 860 260 0 1 {name=l29 lab=VDD}
T {rectifier source} 780 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MC2C w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l30 lab=IC_HOT}
C {lab_pin.sym} 1240 260 0 0 {name=l31 lab=PC}
C {lab_pin.sym} 1280 230 0 1 {name=l32 lab=SC2}
C {lab_pin.sym} 1280 260 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MFD w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l34 lab=IP_FS}
C {lab_pin.sym} 1660 260 0 0 {name=l35 lab=IP_FS}
C {lab_pin.sym} 1700 290 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l37 lab=VSS}
T {fast start of the pass gate
0.25 uA threshold, half the replica's final current} 1620 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MFS w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l38 lab=Z}
C {lab_pin.sym} 2080 260 0 0 {name=l39 lab=IP_FS}
C {lab_pin.sym} 2120 290 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MFR w=2u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l42 lab=Z}
C {lab_pin.sym} -20 520 0 0 {name=l43 lab=PGC}
C {lab_pin.sym} 20 490 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l45 lab=VDD}
T {quarter-size replica of the pass device} -60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MFB w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l46 lab=PGC}
C {lab_pin.sym} 400 520 0 0 {name=l47 lab=Z}
C {lab_pin.sym} 440 490 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l49 lab=VDD}
T {pulls the pass gate down while the replica is below threshold} 360 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MOFF1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l50 lab=PGC}
C {lab_pin.sym} 820 520 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 860 490 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 860 520 0 1 {name=l53 lab=VDD}
T {sleep clamps} 780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MOFF2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l54 lab=Z}
C {lab_pin.sym} 1240 520 0 0 {name=l55 lab=EN}
C {lab_pin.sym} 1280 490 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1280 520 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MOFF3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l58 lab=IP_FS}
C {lab_pin.sym} 1660 520 0 0 {name=l59 lab=EN_B}
C {lab_pin.sym} 1700 550 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=l61 lab=VSS}
