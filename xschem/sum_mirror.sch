v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 160 -340 460 -340 {lab=VDD}
N 460 -340 600 -340 {lab=VDD}
N 460 -310 460 -340 {lab=VDD}
N 600 -310 600 -340 {lab=VDD}
N 500 -280 530 -280 {lab=H}
N 530 -280 560 -280 {lab=H}
N 530 -280 530 -220 {lab=H}
N 530 -220 460 -220 {lab=H}
N 460 -250 460 -220 {lab=H}
N 460 -220 460 0 {lab=H}
N 460 0 460 110 {lab=H}
N 160 0 460 0 {lab=H}
N 600 -250 600 -200 {lab=ISUM}
N 600 -200 820 -200 {lab=ISUM}
N 820 -200 920 -200 {lab=ISUM}
N 340 140 380 140 {lab=IP_HOT}
N 380 140 420 140 {lab=IP_HOT}
N 380 140 380 90 {lab=IP_HOT}
N 380 90 300 90 {lab=IP_HOT}
N 300 110 300 90 {lab=IP_HOT}
N 160 90 300 90 {lab=IP_HOT}
N 300 170 300 210 {lab=VSS}
N 460 170 460 210 {lab=VSS}
N 160 210 300 210 {lab=VSS}
N 300 210 460 210 {lab=VSS}
N 920 -130 920 -200 {lab=ISUM}
N 920 -200 920 -300 {lab=ISUM}
N 920 -70 920 110 {lab=SD}
N 880 -100 880 80 {lab=NC}
N 820 -200 820 250 {lab=ISUM}
N 880 140 880 250 {lab=ISUM}
N 920 170 920 200 {lab=VSS}
N 880 80 1180 80 {lab=NC}
N 1180 80 1920 80 {lab=NC}
N 1920 80 2530 80 {lab=NC}
N 2530 80 2830 80 {lab=NC}
N 2830 80 3130 80 {lab=NC}
N 3130 80 3430 80 {lab=NC}
N 3430 80 3850 80 {lab=NC}
N 3850 80 3880 80 {lab=NC}
N 820 250 880 250 {lab=ISUM}
N 880 250 1180 250 {lab=ISUM}
N 1180 250 1480 250 {lab=ISUM}
N 1480 250 2230 250 {lab=ISUM}
N 2230 250 2530 250 {lab=ISUM}
N 2530 250 2830 250 {lab=ISUM}
N 2830 250 3130 250 {lab=ISUM}
N 3130 250 3430 250 {lab=ISUM}
N 1480 -40 1860 -40 {lab=NCH}
N 1860 -40 1920 -40 {lab=NCH}
N 1920 -40 2230 -40 {lab=NCH}
N 1220 -130 1220 -200 {lab=IREF}
N 1220 -200 1370 -200 {lab=IREF}
N 1370 -200 1520 -200 {lab=IREF}
N 1520 -130 1520 -200 {lab=IREF}
N 1370 -200 1370 -300 {lab=IREF}
N 1220 -70 1220 110 {lab=DR1}
N 1180 -100 1180 80 {lab=NC}
N 1180 140 1180 250 {lab=ISUM}
N 1220 170 1220 200 {lab=VSS}
N 1520 -70 1520 110 {lab=DR[2:4]}
N 1480 -100 1480 -40 {lab=NCH}
N 1480 140 1480 250 {lab=ISUM}
N 1520 170 1520 200 {lab=VSS}
N 1640 110 1640 60 {lab=DR[2:4]}
N 1640 60 1520 60 {lab=DR[2:4]}
N 1600 140 1600 250 {lab=ISUM}
N 1640 170 1640 200 {lab=VSS}
N 3010 330 3010 310 {lab=IBL}
N 3010 390 3010 450 {lab=DK}
N 3010 510 3010 540 {lab=VSS}
N 1860 -70 1860 -40 {lab=NCH}
N 1860 -130 1860 -160 {lab=VSS}
N 1900 -100 1900 -300 {lab=RANGE_B}
N 1920 -10 1920 -40 {lab=NCH}
N 1920 50 1920 80 {lab=NC}
N 1960 20 1960 -300 {lab=RANGE}
N 2270 -130 2270 -200 {lab=IDREF}
N 2270 -200 2420 -200 {lab=IDREF}
N 2420 -200 2570 -200 {lab=IDREF}
N 2570 -130 2570 -200 {lab=IDREF}
N 2420 -200 2420 -300 {lab=IDREF}
N 2270 -70 2270 110 {lab=DD[2:4]}
N 2230 -100 2230 -40 {lab=NCH}
N 2230 140 2230 250 {lab=ISUM}
N 2270 170 2270 200 {lab=VSS}
N 2570 -70 2570 110 {lab=DD1}
N 2530 -100 2530 80 {lab=NC}
N 2530 140 2530 250 {lab=ISUM}
N 2570 170 2570 200 {lab=VSS}
N 2870 -130 2870 -300 {lab=IBL}
N 2870 -70 2870 110 {lab=DB}
N 2830 -100 2830 80 {lab=NC}
N 2830 140 2830 250 {lab=ISUM}
N 2870 170 2870 200 {lab=VSS}
N 3170 -130 3170 -300 {lab=IFS_L}
N 3170 -70 3170 110 {lab=DF1}
N 3130 -100 3130 80 {lab=NC}
N 3130 140 3130 250 {lab=ISUM}
N 3170 170 3170 200 {lab=VSS}
N 3470 -130 3470 -300 {lab=IFS_D}
N 3470 -70 3470 110 {lab=DF2}
N 3430 -100 3430 80 {lab=NC}
N 3430 140 3430 220 {lab=ISUM}
N 3430 220 3430 250 {lab=ISUM}
N 3470 170 3470 190 {lab=DF2M}
N 3470 250 3470 270 {lab=DF2N}
N 3470 330 3470 360 {lab=VSS}
N 3430 250 3430 300 {lab=ISUM}
N 3920 50 3920 20 {lab=NC}
N 3920 20 3850 20 {lab=NC}
N 3850 20 3850 80 {lab=NC}
N 3920 20 3920 -300 {lab=NC}
N 3920 110 3920 140 {lab=VSS}
N 160 430 300 430 {lab=EN}
N 340 400 340 370 {lab=VDD}
N 340 460 340 490 {lab=H}
N 640 400 640 370 {lab=ISUM}
N 640 460 640 490 {lab=VSS}
N 600 430 600 530 {lab=EN_B}
N 940 400 940 370 {lab=IP_HOT}
N 940 460 940 490 {lab=VSS}
N 900 430 900 530 {lab=EN_B}
N 1240 400 1240 370 {lab=NC}
N 1240 460 1240 490 {lab=VSS}
N 1200 430 1200 530 {lab=EN_B}
N 160 530 600 530 {lab=EN_B}
N 600 530 900 530 {lab=EN_B}
N 900 530 1200 530 {lab=EN_B}
C {iopin.sym} 160 -340 0 1 {name=p0 lab=VDD}
C {iopin.sym} 160 210 0 1 {name=p1 lab=VSS}
C {iopin.sym} 160 430 0 1 {name=p2 lab=EN}
C {iopin.sym} 160 530 0 1 {name=p3 lab=EN_B}
C {iopin.sym} 1960 -300 3 0 {name=p4 lab=RANGE}
C {iopin.sym} 1900 -300 3 0 {name=p5 lab=RANGE_B}
C {iopin.sym} 920 -300 3 0 {name=p6 lab=ISUM}
C {iopin.sym} 160 90 0 1 {name=p7 lab=IP_HOT}
C {iopin.sym} 160 0 0 1 {name=p8 lab=H}
C {iopin.sym} 3920 -300 3 0 {name=p9 lab=NC}
C {iopin.sym} 1370 -300 3 0 {name=p10 lab=IREF}
C {iopin.sym} 2420 -300 3 0 {name=p11 lab=IDREF}
C {iopin.sym} 2870 -300 3 0 {name=p12 lab=IBL}
C {iopin.sym} 3170 -300 3 0 {name=p13 lab=IFS_L}
C {iopin.sym} 3470 -300 3 0 {name=p14 lab=IFS_D}
T {hot-end rectifier} 180 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -280 0 1 {name=MHP w=6u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -280 0 0 {name=l0 lab=VDD}
T {takes the ptat excess over ic_hot} 180 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -280 0 0 {name=MHO w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -280 0 1 {name=l1 lab=VDD}
T {a third of i_hot into isum} 680 -300 0 0 0.2 0.2 {}
T {fitted for least span error} 680 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 140 0 1 {name=MH1 w=4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 140 0 0 {name=l2 lab=VSS}
T {ptat sink reference, 1 uA} 240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 140 0 0 {name=MH2 w=4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 140 0 1 {name=l3 lab=VSS}
T {ptat sink, its width sets the knee} 540 130 0 0 0.2 0.2 {}
T {summing diode} 850 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MNDC w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 1 {name=l4 lab=VSS}
T {low-voltage cascode} 1000 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 920 20 0 1 {name=l5 lab=SD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 140 0 0 {name=MND[1:4] w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 140 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l7 lab=VSS}
T {summing diode, 4 uA} 1000 115 0 0 0.2 0.2 {}
T {at 0.2 V overdrive} 1000 135 0 0 0.2 0.2 {}
T {four units of 2 by 8 um; mf1 is one,
the i_ref, i_dref and bias copies are
no whole count and scale w} 850 270 0 0 0.2 0.2 {}
C {lab_wire.sym} 1050 80 0 1 {name=l8 lab=NC}
C {lab_wire.sym} 1050 250 0 1 {name=l9 lab=ISUM}
T {i_ref copies} 1200 -420 0 0 0.3 0.3 {}
T {each section two units, w scaled from
the diode's 2 um to 2.18 um} 1200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MR1C w=4.54u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -100 0 1 {name=l10 lab=VSS}
T {short cascode on nc} 1300 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 1220 20 0 1 {name=l11 lab=DR1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 140 0 0 {name=MR1[1:2] w=2.183u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 140 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l13 lab=VSS}
T {2.5 uA, always on} 1300 115 0 0 0.2 0.2 {}
T {tenfold leg mirror, 25 uA} 1300 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=MRC[2:4] w=4.54u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -100 0 1 {name=l14 lab=VSS}
T {short cascodes on nch} 1600 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 1520 20 0 1 {name=l15 lab=DR[2:4]}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 140 0 0 {name=MR[2:4] w=2.183u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 140 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 140 0 0 {name=MRP[2:4] w=2.183u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 140 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1640 200 0 1 {name=l59 lab=VSS}
T {three more in the high range} 1700 130 0 0 0.2 0.2 {}
C {lab_wire.sym} 1650 -40 0 1 {name=l18 lab=NCH}
T {range switch} 1780 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -100 2 0 {name=MS2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -100 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1860 -160 0 0 {name=l20 lab=VSS}
T {grounds nch in the low range} 1990 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 20 2 0 {name=MS1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 20 0 0 {name=l21 lab=VSS}
T {passes nc in the high range} 1990 10 0 0 0.2 0.2 {}
T {i_dref copies} 2250 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 -100 0 0 {name=MDC[2:4] w=1.62u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -100 0 1 {name=l22 lab=VSS}
T {short cascodes on nch} 2350 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 2270 20 0 1 {name=l23 lab=DD[2:4]}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 140 0 0 {name=MD[2:4] w=1.475u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 140 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 2270 200 0 1 {name=l25 lab=VSS}
T {0.32 of i_ref, high range} 2350 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 -100 0 0 {name=MD1C w=1.62u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 -100 0 1 {name=l26 lab=VSS}
T {short cascode on nc} 2650 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 2570 20 0 1 {name=l27 lab=DD1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 140 0 0 {name=MD1 w=1.475u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 140 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 2570 200 0 1 {name=l29 lab=VSS}
T {0.32 of i_ref, always on} 2650 115 0 0 0.2 0.2 {}
T {one dac unit is 0.1% of a leg} 2650 135 0 0 0.2 0.2 {}
T {leg cascode bias} 2800 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 -100 0 0 {name=MBC w=4.54u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 -100 0 1 {name=l30 lab=VSS}
T {short cascode on nc} 2950 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 2870 20 0 1 {name=l31 lab=DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 140 0 0 {name=MB[1:2] w=2.12u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 140 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 2870 200 0 1 {name=l33 lab=VSS}
T {2.5 uA in both ranges} 2950 130 0 0 0.2 0.2 {}
T {two units, w scaled to 2.12 um} 2950 150 0 0 0.2 0.2 {}
T {pcl kick} 2900 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2990 360 0 0 {name=MKP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3010 310 0 1 {name=l60 lab=IBL}
C {lab_pin.sym} 3010 360 0 1 {name=l61 lab=IBL}
C {lab_pin.sym} 2970 360 0 0 {name=l62 lab=NC}
C {lab_wire.sym} 3010 420 0 1 {name=l63 lab=DK}
C {sg13g2_pr/sg13_hv_nmos.sym} 2990 480 0 0 {name=MK[1:8] w=2.12u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 480 0 0 {name=l64 lab=ISUM}
C {lab_pin.sym} 3010 480 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 3010 540 0 1 {name=l66 lab=VSS}
T {conducts while pcl sits a threshold above nc,
so pcl comes down before lg is pulled; its
own well, off at the working point} 3080 320 0 0 0.2 0.2 {}
T {four times ibl, eight of its units} 3080 470 0 0 0.2 0.2 {}
T {fast-start thresholds} 3100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 -100 0 0 {name=MF1C w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 -100 0 1 {name=l34 lab=VSS}
T {short cascode on nc} 3250 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 3170 20 0 1 {name=l35 lab=DF1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 140 0 0 {name=MF1 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 140 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 3170 200 0 1 {name=l37 lab=VSS}
T {leg line, 1 uA} 3250 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 -100 0 0 {name=MF2C w=0.26u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 -100 0 1 {name=l38 lab=VSS}
T {short cascode on nc} 3550 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 3470 20 0 1 {name=l39 lab=DF2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 140 0 0 {name=MF2 w=0.26u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 140 0 1 {name=l40 lab=VSS}
C {lab_wire.sym} 3470 180 0 1 {name=l56 lab=DF2M}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 220 0 0 {name=MF2B w=0.26u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 220 0 1 {name=l57 lab=VSS}
C {lab_wire.sym} 3470 260 0 1 {name=l67 lab=DF2N}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 300 0 0 {name=MF2D w=0.26u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 300 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 3470 360 0 1 {name=l41 lab=VSS}
T {dac line, 45 nA} 3550 115 0 0 0.2 0.2 {}
T {half the low-range replica, so that the
boost lets go above the level, not past it} 3550 135 0 0 0.2 0.2 {}
T {three of the diode's length in series,
one alone would be narrower than
the kit allows} 3550 200 0 0 0.2 0.2 {}
T {nmos cascode bias} 3780 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 80 0 0 {name=MNC w=0.5u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 80 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 3920 140 0 1 {name=l43 lab=VSS}
T {one eighth of the unit at 1 uA} 3640 0 0 0 0.2 0.2 {}
T {mains 0.35 V above vdsat} 3640 20 0 0 0.2 0.2 {}
T {sleep clamps} 180 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 430 0 0 {name=MOFF4 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 340 430 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 340 490 0 1 {name=l46 lab=H}
T {lifts h to vdd in sleep} 440 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 430 0 0 {name=MOFF1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l47 lab=ISUM}
C {lab_pin.sym} 640 430 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 640 490 0 1 {name=l49 lab=VSS}
T {empties isum in sleep} 740 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 430 0 0 {name=MOFF2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 1 {name=l50 lab=IP_HOT}
C {lab_pin.sym} 940 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 940 490 0 1 {name=l52 lab=VSS}
T {empties ip_hot in sleep} 1040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 430 0 0 {name=MOFF3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 370 0 1 {name=l53 lab=NC}
C {lab_pin.sym} 1240 430 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1240 490 0 1 {name=l55 lab=VSS}
T {grounds nc in sleep} 1340 420 0 0 0.2 0.2 {}
