v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 -140 20 -140 {lab=VDDL}
N 20 -140 20 -110 {lab=VDDL}
N -80 100 20 100 {lab=VSS}
N 20 70 20 100 {lab=VSS}
N -20 -80 -20 -20 {lab=WAKE}
N -20 -20 -20 40 {lab=WAKE}
N -80 -20 -20 -20 {lab=WAKE}
N 20 -50 20 -20 {lab=WAKE_B}
N 20 -20 20 10 {lab=WAKE_B}
N 20 -20 120 -20 {lab=WAKE_B}
N 120 -80 120 -20 {lab=WAKE_B}
N 120 -20 120 40 {lab=WAKE_B}
N 120 -80 180 -80 {lab=WAKE_B}
N 120 40 180 40 {lab=WAKE_B}
N 220 -140 220 -110 {lab=VDDL}
N 220 -50 220 -20 {lab=VDDL_SEQ}
N 220 -20 220 10 {lab=VDDL_SEQ}
N 220 -20 280 -20 {lab=VDDL_SEQ}
N 280 -20 280 40 {lab=VDDL_SEQ}
N 280 -20 340 -20 {lab=VDDL_SEQ}
N 220 70 220 100 {lab=VSS}
C {iopin.sym} -80 -140 0 1 {name=p1 lab=VDDL}
C {iopin.sym} -80 100 0 1 {name=p2 lab=VSS}
C {iopin.sym} -80 -20 0 1 {name=p3 lab=WAKE}
C {iopin.sym} 340 -20 0 0 {name=p4 lab=VDDL_SEQ}
T {wake inverter, always on} -60 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MWP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MWN w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 40 0 1 {name=l2 lab=VSS}
T {weak, so that the header opens
slowly and the decoupling charges
without a step} -200 130 0 0 0.2 0.2 {}
T {header and clamp} 160 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MH w=20u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} 220 -140 0 1 {name=l4 lab=VDDL}
T {0.5 um long: 24 nA off
at ff and 125 C, about ten
times less than at 0.13 um} 340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MPD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 40 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l6 lab=VSS}
T {holds the switched supply at 0 V in
sleep, so that no cell sits half
on while it decays} 140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MCD w=25u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 40 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 320 70 0 1 {name=l9 lab=VSS}
T {decoupling, about 4 pF} 300 80 0 0 0.2 0.2 {}
C {lab_wire.sym} 70 -20 0 0 {name=l27 lab=WAKE_B}
