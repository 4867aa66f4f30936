v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -130 20 -150 {lab=VDDL}
N 20 -100 20 -130 {lab=VDDL}
N 20 -70 20 -30 {lab=in_b}
N 20 30 20 70 {lab=in_stack}
N 20 100 20 130 {lab=VSS}
N 20 130 20 150 {lab=VSS}
N -20 -100 -60 -100 {lab=IN}
N -20 0 -60 0 {lab=IN}
N -20 100 -60 100 {lab=IN}
N -60 -200 -60 100 {lab=IN}
N -60 0 -100 0 {lab=IN}
N -60 -200 200 -200 {lab=IN}
N 200 -200 200 0 {lab=IN}
N 200 0 240 0 {lab=IN}
N 20 -50 100 -50 {lab=in_b}
N 100 -50 100 170 {lab=in_b}
N 100 170 460 170 {lab=in_b}
N 460 170 460 0 {lab=in_b}
N 460 0 480 0 {lab=in_b}
N 280 -130 280 -150 {lab=VDD}
N 280 -100 280 -130 {lab=VDD}
N 520 -130 520 -150 {lab=VDD}
N 520 -100 520 -130 {lab=VDD}
N 280 -70 280 -30 {lab=latch_b}
N 520 -70 520 -30 {lab=latch}
N 320 -100 340 -100 {lab=latch}
N 340 -100 460 -40 {lab=latch}
N 460 -40 520 -40 {lab=latch}
N 480 -100 460 -100 {lab=latch_b}
N 460 -100 340 -40 {lab=latch_b}
N 340 -40 280 -40 {lab=latch_b}
N 280 30 280 70 {lab=latch_foot}
N 280 100 280 130 {lab=VSS}
N 280 130 280 150 {lab=VSS}
N 520 0 520 30 {lab=VSS}
N 520 30 520 50 {lab=VSS}
N 640 -30 640 -50 {lab=latch}
N 640 -50 520 -50 {lab=latch}
N 640 0 640 30 {lab=VSS}
N 640 30 640 50 {lab=VSS}
N 820 -230 820 -250 {lab=VDD}
N 820 -200 820 -230 {lab=VDD}
N 820 -170 820 -130 {lab=out_top}
N 820 -70 820 -30 {lab=OUT}
N 820 0 820 30 {lab=VSS}
N 820 30 820 50 {lab=VSS}
N 1020 -30 1020 -50 {lab=OUT}
N 820 -50 1060 -50 {lab=OUT}
N 1020 0 1020 30 {lab=VSS}
N 1020 30 1020 50 {lab=VSS}
N 780 -100 760 -100 {lab=latch_b}
N 780 0 760 0 {lab=latch_b}
N 760 -100 760 0 {lab=latch_b}
N 760 -50 740 -50 {lab=latch_b}
N 1320 -130 1320 -150 {lab=VDD}
N 1320 -100 1320 -130 {lab=VDD}
N 1520 -130 1520 -150 {lab=VDD}
N 1520 -100 1520 -130 {lab=VDD}
N 1320 -70 1320 -30 {lab=OUT_B}
N 1520 -70 1520 -50 {lab=OUT_B}
N 1320 -50 1580 -50 {lab=OUT_B}
N 1320 30 1320 70 {lab=out_b_foot}
N 1320 100 1320 130 {lab=VSS}
N 1320 130 1320 150 {lab=VSS}
N 1280 -100 1260 -100 {lab=latch}
N 1280 0 1260 0 {lab=latch}
N 1260 -100 1260 0 {lab=latch}
N 1260 -50 1240 -50 {lab=latch}
N 1820 -430 1820 -450 {lab=VDD}
N 1820 -400 1820 -430 {lab=VDD}
N 1820 -370 1820 -330 {lab=chain1}
N 1780 -400 1780 -350 {lab=chain1}
N 1780 -350 1820 -350 {lab=chain1}
N 1820 -270 1820 -230 {lab=chain2}
N 1780 -300 1780 -250 {lab=chain2}
N 1780 -250 1820 -250 {lab=chain2}
N 1820 -170 1820 -130 {lab=chain3}
N 1780 -200 1780 -150 {lab=chain3}
N 1780 -150 1820 -150 {lab=chain3}
N 1820 -70 1820 -30 {lab=vddl_off}
N 1820 0 1820 30 {lab=VSS}
N 1820 30 1820 50 {lab=VSS}
N 1820 -50 2100 -50 {lab=vddl_off}
N 1960 -130 1960 -150 {lab=VDD}
N 1960 -100 1960 -130 {lab=VDD}
N 1960 -70 1960 -50 {lab=vddl_off}
N 2000 -100 2000 -180 {lab=vddl_ok}
N 2000 -180 2200 -180 {lab=vddl_ok}
N 2200 -180 2200 -50 {lab=vddl_ok}
N 2200 -50 2160 -50 {lab=vddl_ok}
N 2160 -130 2160 -150 {lab=VDD}
N 2160 -100 2160 -130 {lab=VDD}
N 2160 -70 2160 -30 {lab=vddl_ok}
N 2160 0 2160 30 {lab=VSS}
N 2160 30 2160 50 {lab=VSS}
N 2120 -100 2100 -100 {lab=vddl_off}
N 2120 0 2100 0 {lab=vddl_off}
N 2100 -100 2100 0 {lab=vddl_off}
C {iopin.sym} -100 0 0 1 {name=p1 lab=IN}
C {iopin.sym} 1060 -50 0 0 {name=p2 lab=OUT}
C {iopin.sym} 1580 -50 0 0 {name=p3 lab=OUT_B}
C {iopin.sym} -100 300 0 1 {name=p4 lab=VDD}
C {iopin.sym} -100 340 0 1 {name=p5 lab=VDDL}
C {iopin.sym} -100 380 0 1 {name=p6 lab=VSS}
T {input inverter} -60 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=VSS}
C {lab_wire.sym} 70 -50 0 0 {name=l4 lab=in_b}
C {lab_wire.sym} 20 50 0 0 {name=l5 lab=in_stack}
T {m1 long channel, a tenth of the
off leakage at ff_hot
m2, m3 stacked, a quarter of one
device's leakage; minimum length
because longer lv nmos leak more} -100 210 0 0 0.2 0.2 {}
T {latch} 360 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 1 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l7 lab=VDD}
C {lab_wire.sym} 280 -55 0 0 {name=l8 lab=latch_b}
C {lab_wire.sym} 520 -60 0 0 {name=l9 lab=latch}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=VSS}
C {lab_wire.sym} 280 50 0 0 {name=l11 lab=latch_foot}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 100 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 100 0 0 {name=l12 lab=vddl_ok}
C {lab_pin.sym} 280 150 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 50 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 0 0 1 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 1 {name=l15 lab=vddl_off}
C {lab_pin.sym} 640 50 0 0 {name=l16 lab=VSS}
T {m4, m6 pull-downs beat the loads
with 1.08 V on their gates at ss_cold
m5 as wide as m4, blocks a high in
while vddl is still ramping
m7, m8 weak loads, still charge in 2 ns
m9 minimum size, full vdd beats m8} 220 210 0 0 0.2 0.2 {}
T {out, nor of latch_b and vddl_off} 720 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M10 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l17 lab=vddl_off}
C {lab_pin.sym} 820 -250 0 1 {name=l18 lab=VDD}
C {lab_wire.sym} 820 -150 0 0 {name=l19 lab=out_top}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M11 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 740 -50 0 0 {name=l21 lab=latch_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M13 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=vddl_off}
C {lab_pin.sym} 1020 50 0 1 {name=l24 lab=VSS}
T {m10, m11 twice the nmos width,
the stack rises in about 1 ns
m12 pulls 20 fF down in under 1 ns
m13 only holds out low while
vddl is absent} 720 210 0 0 0.2 0.2 {}
T {out_b, nand of latch and vddl_ok} 1220 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=M14 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -100 0 0 {name=M15 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l26 lab=vddl_ok}
C {lab_pin.sym} 1520 -150 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1240 -50 0 0 {name=l28 lab=latch}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M16 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l29 lab=VSS}
C {lab_wire.sym} 1320 50 0 0 {name=l30 lab=out_b_foot}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=M17 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l31 lab=vddl_ok}
C {lab_pin.sym} 1320 150 0 1 {name=l32 lab=VSS}
T {m14 pulls 20 fF up in about 1 ns
m15 only holds out_b high while
vddl is absent
m16, m17 minimum size, the stack
pulls 20 fF down in about 1 ns} 1220 210 0 0 0.2 0.2 {}
T {vddl detector} 1740 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=M22 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -450 0 1 {name=l33 lab=VDD}
C {lab_wire.sym} 1820 -340 0 0 {name=l34 lab=chain1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=M23 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -300 0 1 {name=l35 lab=VDD}
C {lab_wire.sym} 1820 -240 0 0 {name=l36 lab=chain2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=M24 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -200 0 1 {name=l37 lab=VDD}
C {lab_wire.sym} 1820 -140 0 0 {name=l38 lab=chain3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=M25 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l39 lab=VDDL}
C {lab_pin.sym} 1820 -100 0 1 {name=l40 lab=VDD}
C {lab_wire.sym} 1900 -50 0 0 {name=l41 lab=vddl_off}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l42 lab=VDDL}
C {lab_pin.sym} 1820 50 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -100 0 1 {name=M19 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -150 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -100 0 0 {name=M20 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -150 0 1 {name=l45 lab=VDD}
C {lab_wire.sym} 2200 -120 0 0 {name=l46 lab=vddl_ok}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 0 0 0 {name=M21 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 50 0 1 {name=l47 lab=VSS}
T {m22 to m24 long narrow diodes, the chain
carries 0.1 nA at ff_hot; three still flag
a lost vddl within 0.15 ms at ss_cold
m25 opens the chain once vddl is lost
m18 beats m19 once vddl passes 0.6 V
at ff_hot and 0.8 V at ss_cold
m19 long keeper, sets that release level
m20 2 um, loss detection speed
against power-up margin} 1740 210 0 0 0.2 0.2 {}
