v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter, placed by tools/draw_schematic.py from cells/level_shifter.spice} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 120 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 160 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 200 0 0 {name=p5 lab=OUT_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDL}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDL}
T {input inverter
long channel, cuts the off leakage at ff_hot by an order of magnitude} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l4 lab=in_b}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=in_stack}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VSS}
T {stacked with xm3, the pair leaks a quarter of one device at ff_hot} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l8 lab=in_stack}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VSS}
T {minimum length, longer lv nmos leak more in this kit} 780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 lab=latch_b}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=latch_foot}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VSS}
T {latch
pull-down for in high, beats xm7 with 1.08 v on its gate at ss_cold} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=M5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l16 lab=latch_foot}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=vddl_ok}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VSS}
T {enable, as wide as xm4, blocks a high in while vddl is still ramping} 1620 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 lab=latch}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=in_b}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VSS}
T {pull-down for in low, beats xm8 with 1.08 v on its gate at ss_cold} 2040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M7 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l24 lab=latch_b}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=latch}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VDD}
T {weak load, loses to xm4 at ss_cold and still charges latch_b in 2 ns} -60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=M8 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l28 lab=latch}
C {lab_pin.sym} 400 260 0 0 {name=l29 lab=latch_b}
C {lab_pin.sym} 440 230 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 440 260 0 1 {name=l31 lab=VDD}
T {weak load, loses to xm6 at ss_cold and still charges latch in 2 ns} 360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=M9 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l32 lab=latch}
C {lab_pin.sym} 820 260 0 0 {name=l33 lab=vddl_off}
C {lab_pin.sym} 860 290 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=l35 lab=VSS}
T {minimum size, full vdd on its gate overpowers xm8} 780 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=M10 w=0.6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l36 lab=out_top}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=vddl_off}
C {lab_pin.sym} 1280 230 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1280 260 0 1 {name=l39 lab=VDD}
T {output out, nor of latch_b and vddl_off
series pull-up, twice the nmos width so the stack rises in about 1 ns} 1200 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=M11 w=0.6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l40 lab=OUT}
C {lab_pin.sym} 1660 260 0 0 {name=l41 lab=latch_b}
C {lab_pin.sym} 1700 230 0 1 {name=l42 lab=out_top}
C {lab_pin.sym} 1700 260 0 1 {name=l43 lab=VDD}
T {series pull-up, twice the nmos width so the stack rises in about 1 ns} 1620 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=M12 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l44 lab=OUT}
C {lab_pin.sym} 2080 260 0 0 {name=l45 lab=latch_b}
C {lab_pin.sym} 2120 290 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l47 lab=VSS}
T {minimum size, pulls 20 ff down in under 1 ns} 2040 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M13 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=OUT}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=vddl_off}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l51 lab=VSS}
T {minimum size, only holds out low while vddl is absent} -60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=M14 w=0.6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l52 lab=OUT_B}
C {lab_pin.sym} 400 520 0 0 {name=l53 lab=latch}
C {lab_pin.sym} 440 490 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 440 520 0 1 {name=l55 lab=VDD}
T {output out_b, nand of latch and vddl_ok
pulls 20 ff up in about 1 ns} 360 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=M15 w=0.3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l56 lab=OUT_B}
C {lab_pin.sym} 820 520 0 0 {name=l57 lab=vddl_ok}
C {lab_pin.sym} 860 490 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 860 520 0 1 {name=l59 lab=VDD}
T {minimum size, only holds out_b high while vddl is absent} 780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=M16 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l60 lab=OUT_B}
C {lab_pin.sym} 1240 520 0 0 {name=l61 lab=latch}
C {lab_pin.sym} 1280 550 0 1 {name=l62 lab=out_b_foot}
C {lab_pin.sym} 1280 520 0 1 {name=l63 lab=VSS}
T {minimum size, the stack with xm17 pulls 20 ff down in about 1 ns} 1200 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=M17 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l64 lab=out_b_foot}
C {lab_pin.sym} 1660 520 0 0 {name=l65 lab=vddl_ok}
C {lab_pin.sym} 1700 550 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=l67 lab=VSS}
T {minimum size, the stack with xm16 pulls 20 ff down in about 1 ns} 1620 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=M18 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l68 lab=vddl_off}
C {lab_pin.sym} 2080 520 0 0 {name=l69 lab=VDDL}
C {lab_pin.sym} 2120 550 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l71 lab=VSS}
T {vddl detector
overpowers xm19 once vddl passes 0.6 v at ff_hot and 0.8 v at ss_cold} 2040 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M19 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l72 lab=vddl_off}
C {lab_pin.sym} -20 780 0 0 {name=l73 lab=vddl_ok}
C {lab_pin.sym} 20 750 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=VDD}
T {long keeper, holds vddl_off at vdd and sets the release level of xm18} -60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=M20 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l76 lab=vddl_ok}
C {lab_pin.sym} 400 780 0 0 {name=l77 lab=vddl_off}
C {lab_pin.sym} 440 750 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 440 780 0 1 {name=l79 lab=VDD}
T {2 um, balances loss-detection speed against power-up margin} 360 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=M21 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l80 lab=vddl_ok}
C {lab_pin.sym} 820 780 0 0 {name=l81 lab=vddl_off}
C {lab_pin.sym} 860 810 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=l83 lab=VSS}
T {minimum size, pulls vddl_ok down against xm20} 780 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=M22 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l84 lab=chain1}
C {lab_pin.sym} 1240 780 0 0 {name=l85 lab=chain1}
C {lab_pin.sym} 1280 750 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1280 780 0 1 {name=l87 lab=VDD}
T {detector pull-up chain
diode, long and narrow, the chain carries 0.1 na at ff_hot} 1200 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=M23 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l88 lab=chain2}
C {lab_pin.sym} 1660 780 0 0 {name=l89 lab=chain2}
C {lab_pin.sym} 1700 750 0 1 {name=l90 lab=chain1}
C {lab_pin.sym} 1700 780 0 1 {name=l91 lab=VDD}
T {diode, each one in the stack cuts the chain current with vddl up} 1620 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=M24 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 1 {name=l92 lab=chain3}
C {lab_pin.sym} 2080 780 0 0 {name=l93 lab=chain3}
C {lab_pin.sym} 2120 750 0 1 {name=l94 lab=chain2}
C {lab_pin.sym} 2120 780 0 1 {name=l95 lab=VDD}
T {diode, with three the chain still flags a lost vddl within 0.15 ms at ss_cold} 2040 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M25 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l96 lab=vddl_off}
C {lab_pin.sym} -20 1040 0 0 {name=l97 lab=VDDL}
C {lab_pin.sym} 20 1010 0 1 {name=l98 lab=chain3}
C {lab_pin.sym} 20 1040 0 1 {name=l99 lab=VDD}
T {long, gate on vddl, lets chain3 fall and opens the chain once vddl is lost} -60 950 0 0 0.2 0.2 {}
