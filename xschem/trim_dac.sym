v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 420 -100 420 -100 -20 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout sim_pinnumber=1}
L 7 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout sim_pinnumber=2}
L 7 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=inout sim_pinnumber=3}
L 7 -120 40 -100 40 {}
T {EN} -95 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=DG dir=inout sim_pinnumber=4}
L 7 -120 60 -100 60 {}
T {DG} -95 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IFS_D dir=inout sim_pinnumber=5}
L 7 -120 80 -100 80 {}
T {IFS_D} -95 74 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=T0 dir=inout sim_pinnumber=7}
L 7 -120 120 -100 120 {}
T {T0} -95 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=T1 dir=inout sim_pinnumber=8}
L 7 -120 140 -100 140 {}
T {T1} -95 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=T2 dir=inout sim_pinnumber=9}
L 7 -120 160 -100 160 {}
T {T2} -95 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=T3 dir=inout sim_pinnumber=10}
L 7 -120 180 -100 180 {}
T {T3} -95 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=T4 dir=inout sim_pinnumber=11}
L 7 -120 200 -100 200 {}
T {T4} -95 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=T5 dir=inout sim_pinnumber=12}
L 7 -120 220 -100 220 {}
T {T5} -95 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=T0_B dir=inout sim_pinnumber=13}
L 7 -120 240 -100 240 {}
T {T0_B} -95 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=T1_B dir=inout sim_pinnumber=14}
L 7 -120 260 -100 260 {}
T {T1_B} -95 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=T2_B dir=inout sim_pinnumber=15}
L 7 -120 280 -100 280 {}
T {T2_B} -95 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=T3_B dir=inout sim_pinnumber=16}
L 7 -120 300 -100 300 {}
T {T3_B} -95 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=T4_B dir=inout sim_pinnumber=17}
L 7 -120 320 -100 320 {}
T {T4_B} -95 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=T5_B dir=inout sim_pinnumber=18}
L 7 -120 340 -100 340 {}
T {T5_B} -95 334 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=LEG_B dir=inout sim_pinnumber=19}
L 7 -120 360 -100 360 {}
T {LEG_B} -95 354 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=DUMP dir=inout sim_pinnumber=20}
L 7 -120 380 -100 380 {}
T {DUMP} -95 374 0 0 0.15 0.15 {}
