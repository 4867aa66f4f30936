v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -400 260 -400 {lab=VDD}
N -20 -400 -20 -370 {lab=VDD}
N 220 -400 220 -370 {lab=VDD}
N -20 -340 -20 -370 {lab=VDD}
N 220 -340 220 -370 {lab=VDD}
N 20 -340 180 -340 {lab=O1}
N 100 -340 100 -280 {lab=O1}
N 100 -280 -20 -280 {lab=O1}
N -20 -310 -20 -150 {lab=O1}
N 220 -310 220 -150 {lab=OUT}
N 220 -230 320 -230 {lab=OUT}
N 20 -120 180 -120 {lab=IP_ONB}
N 100 -120 100 -100 {lab=IP_ONB}
N -20 -90 -20 -50 {lab=F1}
N 220 -90 220 -50 {lab=F2}
N 20 -20 180 -20 {lab=NB}
N 100 -20 100 0 {lab=NB}
N -20 -20 -20 10 {lab=VSS}
N 220 -20 220 10 {lab=VSS}
N -20 10 -20 40 {lab=VSS}
N 220 10 220 40 {lab=VSS}
N -520 40 680 40 {lab=VSS}
N -440 -230 -440 -260 {lab=IP_TAIL}
N -440 -260 -260 -260 {lab=IP_TAIL}
N -260 -260 -260 -230 {lab=IP_TAIL}
N -350 -260 -350 -300 {lab=IP_TAIL}
N -440 -200 -440 -230 {lab=IP_TAIL}
N -260 -200 -260 -230 {lab=IP_TAIL}
N -480 -200 -520 -200 {lab=INP}
N -220 -200 -180 -200 {lab=INN}
N -440 -170 -440 -60 {lab=F1}
N -440 -60 -20 -60 {lab=F1}
N -260 -170 -260 -80 {lab=F2}
N -260 -80 220 -80 {lab=F2}
N 420 -200 420 -150 {lab=IP_ONB}
N 380 -120 380 -160 {lab=IP_ONB}
N 380 -160 420 -160 {lab=IP_ONB}
N 420 -90 420 -50 {lab=NB}
N 380 -20 380 -70 {lab=NB}
N 380 -70 420 -70 {lab=NB}
N 420 -70 580 -70 {lab=NB}
N 580 -70 580 -50 {lab=NB}
N 420 -20 420 10 {lab=VSS}
N 420 10 420 40 {lab=VSS}
N 580 -20 580 10 {lab=VSS}
N 580 10 580 40 {lab=VSS}
N 620 -20 660 -20 {lab=EN_B}
C {iopin.sym} -520 -200 0 1 {name=p1 lab=INP}
C {iopin.sym} -180 -200 0 0 {name=p2 lab=INN}
C {iopin.sym} -350 -300 3 0 {name=p3 lab=IP_TAIL}
C {iopin.sym} 320 -230 0 0 {name=p4 lab=OUT}
C {iopin.sym} 420 -200 3 0 {name=p5 lab=IP_ONB}
C {iopin.sym} 660 -20 0 0 {name=p6 lab=EN_B}
C {iopin.sym} -60 -400 0 1 {name=p7 lab=VDD}
C {iopin.sym} -520 40 0 1 {name=p8 lab=VSS}
T {pmos input pair} -520 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -200 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -200 0 1 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {own well at the tail
1 uA tail, long for offset} -520 -140 0 0 0.2 0.2 {}
T {pmos load mirror} -40 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 1 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -340 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reaches vdd - 0.2 V} 270 -300 0 0 0.2 0.2 {}
C {lab_wire.sym} 60 -280 0 0 {name=l1 lab=O1}
T {nmos cascodes} 280 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 1 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 -120 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 100 -100 0 1 {name=l4 lab=IP_ONB}
C {lab_wire.sym} -120 -60 0 0 {name=l5 lab=F1}
C {lab_wire.sym} -160 -80 0 0 {name=l6 lab=F2}
T {folding sinks
1 uA each} 280 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 1 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -20 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 1 {name=l7 lab=NB}
T {bias stack, 1 uA} 360 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 0 {name=MB2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l8 lab=VSS}
T {cascode gate
two vgs up} 490 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 520 -70 0 0 {name=l9 lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -20 0 1 {name=MOFF1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sleep clamp} 600 -100 0 0 0.2 0.2 {}
