v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -620 -100 -620 -150 {lab=VBE}
N -620 -150 -580 -150 {lab=VBE}
N -580 -130 -580 -220 {lab=VBE}
N -580 -70 -580 -40 {lab=VSS}
N -560 -360 620 -360 {lab=PGC}
N -420 -360 -420 -330 {lab=PGC}
N -420 -270 -420 -230 {lab=CM}
N -420 -170 -420 -160 {lab=VRC}
N -460 -160 -280 -160 {lab=VRC}
N -320 -300 -320 -360 {lab=PGC}
N -280 -330 -280 -340 {lab=VDD}
N -280 -300 -280 -330 {lab=VDD}
N -280 -270 -280 -250 {lab=SP}
N -280 -190 -280 -130 {lab=VRC}
N -280 -70 -280 -40 {lab=VSS}
N -120 -300 -120 -360 {lab=PGC}
N -80 -330 -80 -340 {lab=VDD}
N -80 -300 -80 -330 {lab=VDD}
N -80 -270 -80 -250 {lab=SC1}
N -80 -190 -80 -140 {lab=IC_SUM}
N 80 -300 80 -360 {lab=PGC}
N 120 -330 120 -340 {lab=VDD}
N 120 -300 120 -330 {lab=VDD}
N 120 -270 120 -250 {lab=SC2}
N 120 -190 120 -140 {lab=IC_HOT}
N 480 -300 480 -360 {lab=PGC}
N 520 -330 520 -340 {lab=VDD}
N 520 -300 520 -330 {lab=VDD}
N 520 -270 520 -130 {lab=Z}
N 520 -200 580 -200 {lab=Z}
N 620 -230 620 -360 {lab=PGC}
N 620 -170 620 -150 {lab=VSS}
N 440 -100 480 -100 {lab=IP_FS}
N 460 -100 460 -150 {lab=IP_FS}
N 460 -150 400 -150 {lab=IP_FS}
N 400 -130 400 -200 {lab=IP_FS}
N 400 -100 400 -70 {lab=VSS}
N 400 -70 400 -40 {lab=VSS}
N 520 -100 520 -70 {lab=VSS}
N 520 -70 520 -40 {lab=VSS}
C {iopin.sym} -580 -220 3 0 {name=p1 lab=VBE}
C {iopin.sym} -560 -360 0 1 {name=p2 lab=PGC}
C {iopin.sym} -460 -160 0 1 {name=p3 lab=VRC}
C {iopin.sym} -80 -140 1 0 {name=p4 lab=IC_SUM}
C {iopin.sym} 120 -140 1 0 {name=p5 lab=IC_HOT}
C {iopin.sym} 400 -200 3 0 {name=p6 lab=IP_FS}
C {iopin.sym} -700 40 0 1 {name=p7 lab=VDD}
C {iopin.sym} -700 80 0 1 {name=p8 lab=VSS}
C {iopin.sym} -700 120 0 1 {name=p9 lab=PC}
C {iopin.sym} -700 160 0 1 {name=p10 lab=EN}
C {iopin.sym} -700 200 0 1 {name=p11 lab=EN_B}
T {vbe} -660 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -600 -100 0 0 {name=Q3 Nx=1 selft=0 model=npn13G2 spiceprefix=X
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -580 -100 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -580 -40 0 1 {name=l2 lab=VSS}
T {2 uA ptat copy into vbe
self-heating off, 0.02 K at 1.4 uW} -660 -20 0 0 0.2 0.2 {}
T {pass device and r_c} -380 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -420 -300 0 0 {name=RZ w=0.5u l=300u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {above 1/gm of the pass
device, lhp zero} -560 -310 0 0 0.2 0.2 {}
C {lab_wire.sym} -420 -250 0 0 {name=l34 lab=CM}
C {sg13g2_pr/cap_cmim.sym} -420 -200 0 0 {name=CC w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
T {0.6 pF miller
more slows the wake} -560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=MPP[1:2] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -340 0 1 {name=l3 lab=VDD}
T {two ptat units of 4 by 8 um
1.2 uA each, pgc sits near pg} -250 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -220 0 0 {name=MPPC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -220 0 0 {name=l4 lab=PC}
C {lab_pin.sym} -280 -220 0 1 {name=l5 lab=VDD}
C {lab_wire.sym} -280 -250 0 0 {name=l6 lab=SP}
C {sg13g2_pr/rppd.sym} -280 -100 0 0 {name=RC w=0.5u l=540u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} -280 -40 0 1 {name=l7 lab=VSS}
T {about 270k, sets i_c
and with r_p the tc} -320 -20 0 0 0.2 0.2 {}
T {ctat copies} -110 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -300 0 0 {name=MC1[1:2] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -340 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -220 0 0 {name=MC1C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -220 0 0 {name=l9 lab=PC}
C {lab_pin.sym} -80 -220 0 1 {name=l10 lab=VDD}
C {lab_wire.sym} -80 -250 0 0 {name=l11 lab=SC1}
T {sum share, two units} -90 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MC2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -340 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -220 0 0 {name=MC2C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -220 0 0 {name=l13 lab=PC}
C {lab_pin.sym} 120 -220 0 1 {name=l14 lab=VDD}
C {lab_wire.sym} 120 -250 0 0 {name=l15 lab=SC2}
T {rectifier source, one unit} 110 -100 0 0 0.2 0.2 {}
T {fast start of the pass gate} 380 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MFR l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -340 0 1 {name=l16 lab=VDD}
T {replica, w scaled to half a unit:
a quarter of i_c, so that its
branch stays at 0.6 uA} 550 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 2 1 {name=MFB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -200 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 -150 0 1 {name=l18 lab=VSS}
T {pulls pgc down
below threshold} 640 -310 0 0 0.2 0.2 {}
C {lab_wire.sym} 520 -180 0 0 {name=l19 lab=Z}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -100 0 1 {name=MFD[1:4] l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -40 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MFS l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -40 0 1 {name=l21 lab=VSS}
T {mfs is one of mfd's four units:
0.25 uA threshold, half
the replica's final current} 380 0 0 0 0.2 0.2 {}
T {sleep clamps} -120 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 100 0 0 {name=MOFF1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 100 0 0 {name=l22 lab=EN}
N -80 70 -80 50 {lab=VDD}
N -80 100 -80 70 {lab=VDD}
N -80 130 -80 150 {lab=PGC}
C {lab_pin.sym} -80 50 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -80 150 0 1 {name=l25 lab=PGC}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MOFF2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l26 lab=EN}
N 120 70 120 50 {lab=VDD}
N 120 100 120 70 {lab=VDD}
N 120 130 120 150 {lab=Z}
C {lab_pin.sym} 120 50 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 120 150 0 1 {name=l29 lab=Z}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MOFF3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l30 lab=EN_B}
N 320 70 320 50 {lab=IP_FS}
N 320 100 320 130 {lab=VSS}
N 320 130 320 150 {lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=l31 lab=IP_FS}
C {lab_pin.sym} 320 150 0 1 {name=l33 lab=VSS}
