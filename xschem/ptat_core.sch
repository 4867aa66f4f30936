v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -560 -480 2080 -480 {lab=PG}
N -20 -430 -20 -440 {lab=VDD}
N -20 -400 -20 -430 {lab=VDD}
N 320 -430 320 -440 {lab=VDD}
N 320 -400 320 -430 {lab=VDD}
N 20 -400 280 -400 {lab=PG}
N 200 -480 200 -400 {lab=PG}
N 200 -400 200 -240 {lab=PG}
N 200 -240 320 -240 {lab=PG}
N -20 -370 -20 -330 {lab=S1}
N 320 -370 320 -330 {lab=S2}
N -20 -270 -20 -210 {lab=N1}
N 320 -270 320 -210 {lab=PG}
N 20 -180 280 -180 {lab=N1}
N 100 -180 100 -230 {lab=N1}
N 100 -230 -20 -230 {lab=N1}
N -20 -150 -20 -90 {lab=E1}
N -60 -60 -60 -110 {lab=E1}
N -60 -110 -20 -110 {lab=E1}
N -20 -30 -20 0 {lab=VSS}
N 320 -150 320 -120 {lab=R2}
N 320 -60 320 0 {lab=E2}
N 280 30 280 -20 {lab=E2}
N 280 -20 320 -20 {lab=E2}
N 320 60 320 90 {lab=VSS}
N -320 -430 -320 -440 {lab=VDD}
N -320 -400 -320 -430 {lab=VDD}
N -320 -370 -320 -210 {lab=X}
N -320 -180 -320 -150 {lab=VSS}
N -320 -150 -320 -120 {lab=VSS}
N -520 -400 -520 -480 {lab=PG}
N -480 -430 -480 -440 {lab=VDD}
N -480 -400 -480 -430 {lab=VDD}
N -480 -370 -480 -210 {lab=SD}
N -480 -180 -480 -150 {lab=VSS}
N -480 -150 -480 -120 {lab=VSS}
N -440 -180 -360 -180 {lab=SD}
N -400 -180 -400 -230 {lab=SD}
N -400 -230 -480 -230 {lab=SD}
N -320 -360 -180 -360 {lab=X}
N -220 -220 -220 -250 {lab=X}
N -220 -250 -180 -250 {lab=X}
N -220 -250 -320 -250 {lab=X}
N -180 -190 -180 -160 {lab=VSS}
N -140 -390 -140 -480 {lab=PG}
N -140 -360 -140 -330 {lab=VSS}
N -140 -330 -140 -310 {lab=VSS}
N 480 -400 480 -480 {lab=PG}
N 520 -430 520 -440 {lab=VDD}
N 520 -400 520 -430 {lab=VDD}
N 520 -370 520 -210 {lab=NB}
N 520 -180 520 -150 {lab=VSS}
N 520 -150 520 -120 {lab=VSS}
N 680 -180 680 -150 {lab=VSS}
N 680 -150 680 -120 {lab=VSS}
N 560 -180 640 -180 {lab=NB}
N 600 -180 600 -230 {lab=NB}
N 600 -230 520 -230 {lab=NB}
N 680 -430 680 -440 {lab=VDD}
N 680 -400 680 -430 {lab=VDD}
N 680 -370 680 -210 {lab=PC}
N 640 -400 640 -350 {lab=PC}
N 640 -350 680 -350 {lab=PC}
N 680 -280 740 -280 {lab=PC}
N 880 -400 880 -480 {lab=PG}
N 920 -430 920 -440 {lab=VDD}
N 920 -400 920 -430 {lab=VDD}
N 920 -370 920 -330 {lab=O1}
N 920 -270 920 -220 {lab=IP_Q3}
N 1080 -400 1080 -480 {lab=PG}
N 1120 -430 1120 -440 {lab=VDD}
N 1120 -400 1120 -430 {lab=VDD}
N 1120 -370 1120 -330 {lab=O2}
N 1120 -270 1120 -220 {lab=IP_TAIL}
N 1280 -400 1280 -480 {lab=PG}
N 1320 -430 1320 -440 {lab=VDD}
N 1320 -400 1320 -430 {lab=VDD}
N 1320 -370 1320 -330 {lab=O3}
N 1320 -270 1320 -220 {lab=IP_ONB}
N 1480 -400 1480 -480 {lab=PG}
N 1520 -430 1520 -440 {lab=VDD}
N 1520 -400 1520 -430 {lab=VDD}
N 1520 -370 1520 -330 {lab=O4}
N 1520 -270 1520 -220 {lab=IP_SUM}
N 1680 -400 1680 -480 {lab=PG}
N 1720 -430 1720 -440 {lab=VDD}
N 1720 -400 1720 -430 {lab=VDD}
N 1720 -370 1720 -330 {lab=O5}
N 1720 -270 1720 -220 {lab=IP_HOT}
N 1880 -400 1880 -480 {lab=PG}
N 1920 -430 1920 -440 {lab=VDD}
N 1920 -400 1920 -430 {lab=VDD}
N 1920 -370 1920 -330 {lab=O6}
N 1920 -270 1920 -220 {lab=IP_NC}
N 2080 -400 2080 -480 {lab=PG}
N 2120 -430 2120 -440 {lab=VDD}
N 2120 -400 2120 -430 {lab=VDD}
N 2120 -370 2120 -330 {lab=O7}
N 2120 -270 2120 -220 {lab=IP_FS}
N -180 270 -180 250 {lab=VDD}
N -180 300 -180 270 {lab=VDD}
N -180 330 -180 350 {lab=PG}
N 20 270 20 250 {lab=VDD}
N 20 300 20 270 {lab=VDD}
N 20 330 20 350 {lab=PC}
N 220 270 220 250 {lab=X}
N 220 300 220 330 {lab=VSS}
N 220 330 220 350 {lab=VSS}
N 420 270 420 250 {lab=N1}
N 420 300 420 330 {lab=VSS}
N 420 330 420 350 {lab=VSS}
N -220 -70 -220 -100 {lab=PC}
N -220 -10 -220 20 {lab=VSS}
C {iopin.sym} -560 -480 0 1 {name=p1 lab=PG}
C {iopin.sym} 740 -280 0 0 {name=p2 lab=PC}
C {iopin.sym} 920 -220 1 0 {name=p3 lab=IP_Q3}
C {iopin.sym} 1120 -220 1 0 {name=p4 lab=IP_TAIL}
C {iopin.sym} 1320 -220 1 0 {name=p5 lab=IP_ONB}
C {iopin.sym} 1520 -220 1 0 {name=p6 lab=IP_SUM}
C {iopin.sym} 1720 -220 1 0 {name=p7 lab=IP_HOT}
C {iopin.sym} 1920 -220 1 0 {name=p8 lab=IP_NC}
C {iopin.sym} 2120 -220 1 0 {name=p9 lab=IP_FS}
C {iopin.sym} -500 220 0 1 {name=p10 lab=VDD}
C {iopin.sym} -500 260 0 1 {name=p11 lab=VSS}
C {iopin.sym} -500 300 0 1 {name=p12 lab=EN}
C {iopin.sym} -500 340 0 1 {name=p13 lab=EN_B}
T {cascoded pmos mirror} 40 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 1 {name=MP1[1:2] l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MP2[1:2] l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -440 0 1 {name=l2 lab=VDD}
T {two 2/8 units of 1 uA a side, 0.4 V overdrive
every copy is a count of the same unit
narrow units keep pg light, since its load sets the wake} 40 -540 0 0 0.2 0.2 {}
C {lab_wire.sym} -20 -350 0 0 {name=l3 lab=S1}
C {lab_wire.sym} 320 -350 0 0 {name=l4 lab=S2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 1 {name=MPC1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 1 {name=l5 lab=PC}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MPC2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l7 lab=PC}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=VDD}
T {cascodes short,
only hold vds} 60 -360 0 0 0.2 0.2 {}
T {nmos pair} 40 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 1 {name=MN1[1:2] l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -180 0 0 {name=MN2[1:2] l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l10 lab=VSS}
T {mn1 128 um2, offset near 0.6 mV of the 54 mV
mn2 degenerated, same size, loop gain below one
w/l 8 keeps the pair near weak inversion, so the
loop gain and the core's wake stay low at ss, 125 C} 40 -100 0 0 0.2 0.2 {}
C {lab_wire.sym} 60 -230 0 0 {name=l11 lab=N1}
C {lab_wire.sym} 260 -240 0 0 {name=l12 lab=PG}
T {delta-vbe pair} 400 60 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -40 -60 0 0 {name=Q1[1:4] Nx=1 selft=0 model=npn13G2 spiceprefix=X
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -20 -60 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -20 0 0 1 {name=l14 lab=VSS}
C {lab_wire.sym} -20 -130 0 0 {name=l15 lab=E1}
C {sg13g2_pr/rppd.sym} 320 -90 0 0 {name=RP w=1u l=104u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_wire.sym} 320 -130 0 0 {name=l16 lab=R2}
C {sg13g2_pr/npn13G2.sym} 300 30 0 0 {name=Q2[1:32] Nx=1 selft=0 model=npn13G2 spiceprefix=X
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 320 90 0 1 {name=l18 lab=VSS}
C {lab_wire.sym} 320 -40 0 0 {name=l19 lab=E2}
T {q1 four units, q2 thirty-two, each its own instance for the centroid
the kit draws a 10% area spread per instance whatever nx,
so only the count of units averages the delta-vbe spread
r_p: vt ln8 over 27k sets 2.0 uA, 104 squares
self-heating off: q1 dissipates 1.4 uW, under 0.02 K of rise,
and the kit's thermal node gives NaN at zero current} 400 90 0 0 0.2 0.2 {}
T {start-up} -380 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 1 {name=MSP l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -400 0 1 {name=l20 lab=EN_B}
C {lab_pin.sym} -320 -440 0 0 {name=l21 lab=VDD}
T {0.42 to 0.46 uA at the corners,
the threshold of the release} -380 -530 0 0 0.2 0.2 {}
C {lab_wire.sym} -320 -280 0 0 {name=l22 lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -360 0 0 {name=MSU l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -310 0 1 {name=l23 lab=VSS}
T {mirrors x's excess 32 to 1,
the pull fades as x falls} -260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -220 0 0 {name=MSK l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -220 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} -180 -160 0 1 {name=l74 lab=VSS}
T {diode on x} -300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 -40 0 0 {name=MSU2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -260 -40 0 0 {name=l75 lab=X}
C {lab_pin.sym} -220 -40 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} -220 20 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} -220 -100 0 1 {name=l78 lab=PC}
T {msu2 pulls pc with pg, 8 to 1,
so the cascodes conduct
as soon as the core does} -380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -400 0 0 {name=MSR l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -440 0 1 {name=l70 lab=VDD}
C {lab_wire.sym} -480 -300 0 0 {name=l71 lab=SD}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -180 0 1 {name=MSD l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -120 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 -180 0 0 {name=MSC l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -120 0 1 {name=l24 lab=VSS}
T {msr one unit of the core mirror, 1 uA
msd, msc sink that copy against msp, so
x falls once the core passes about 40%
of its working current} -600 -90 0 0 0.2 0.2 {}
T {cascode bias} 480 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MPB1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -440 0 1 {name=l25 lab=VDD}
C {lab_wire.sym} 520 -290 0 0 {name=l26 lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -180 0 1 {name=MNB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -120 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -180 0 0 {name=MNB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -120 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -400 0 0 {name=MPB l=18u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -440 0 1 {name=l29 lab=VDD}
T {mpb w/l a ninth of the core device,
about 2 of its overdrives below vdd
mpb1 one unit, not cascoded because
pc does not exist before it runs} 480 -20 0 0 0.2 0.2 {}
T {ptat outputs, unit copies} 880 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MO1[1:2] l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -440 0 1 {name=l30 lab=VDD}
C {lab_wire.sym} 920 -350 0 0 {name=l31 lab=O1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MO1C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l32 lab=PC}
C {lab_pin.sym} 920 -300 0 1 {name=l33 lab=VDD}
T {q3 bias, 2 uA} 870 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=MO2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -440 0 1 {name=l34 lab=VDD}
C {lab_wire.sym} 1120 -350 0 0 {name=l35 lab=O2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MO2C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l36 lab=PC}
C {lab_pin.sym} 1120 -300 0 1 {name=l37 lab=VDD}
T {ota tail, 1 uA} 1070 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MO3 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -440 0 1 {name=l38 lab=VDD}
C {lab_wire.sym} 1320 -350 0 0 {name=l39 lab=O3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MO3C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l40 lab=PC}
C {lab_pin.sym} 1320 -300 0 1 {name=l41 lab=VDD}
T {ota nmos bias, 1 uA} 1270 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=MO4[1:2] l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -440 0 1 {name=l42 lab=VDD}
C {lab_wire.sym} 1520 -350 0 0 {name=l43 lab=O4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MO4C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l44 lab=PC}
C {lab_pin.sym} 1520 -300 0 1 {name=l45 lab=VDD}
T {ptat share of
the sum, 2 uA} 1470 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=MO5 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -440 0 1 {name=l46 lab=VDD}
C {lab_wire.sym} 1720 -350 0 0 {name=l47 lab=O5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=MO5C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l48 lab=PC}
C {lab_pin.sym} 1720 -300 0 1 {name=l49 lab=VDD}
T {rectifier sink, 1 uA,
large because i_hot
is a difference} 1670 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=MO6 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -440 0 1 {name=l50 lab=VDD}
C {lab_wire.sym} 1920 -350 0 0 {name=l51 lab=O6}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=MO6C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l52 lab=PC}
C {lab_pin.sym} 1920 -300 0 1 {name=l53 lab=VDD}
T {nmos cascode
bias, 1 uA} 1870 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -400 0 0 {name=MO7 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -440 0 1 {name=l54 lab=VDD}
C {lab_wire.sym} 2120 -350 0 0 {name=l55 lab=O7}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=MO7C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l56 lab=PC}
C {lab_pin.sym} 2120 -300 0 1 {name=l57 lab=VDD}
T {fast-start
threshold, 1 uA} 2070 -140 0 0 0.2 0.2 {}
T {sleep clamps} -200 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 300 0 0 {name=MOFF1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 300 0 0 {name=l58 lab=EN}
C {lab_pin.sym} -180 250 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} -180 350 0 1 {name=l60 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MOFF2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 20 250 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l63 lab=PC}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MOFF3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l64 lab=EN_B}
C {lab_pin.sym} 220 250 0 1 {name=l65 lab=X}
C {lab_pin.sym} 220 350 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MOFF4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l67 lab=EN_B}
C {lab_pin.sym} 420 250 0 1 {name=l68 lab=N1}
C {lab_pin.sym} 420 350 0 1 {name=l69 lab=VSS}
