v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 240 -100 240 -100 -20 {}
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
B 5 -102.5 57.5 -97.5 62.5 {name=EN_B dir=inout sim_pinnumber=4}
L 7 -120 60 -100 60 {}
T {EN_B} -95 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=PC dir=inout sim_pinnumber=5}
L 7 -120 80 -100 80 {}
T {PC} -95 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VBE dir=inout sim_pinnumber=6}
L 7 -120 100 -100 100 {}
T {VBE} -95 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=IP_FS dir=inout sim_pinnumber=7}
L 7 -120 120 -100 120 {}
T {IP_FS} -95 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=PGC dir=inout sim_pinnumber=8}
L 7 -120 140 -100 140 {}
T {PGC} -95 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VRC dir=inout sim_pinnumber=9}
L 7 -120 160 -100 160 {}
T {VRC} -95 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=IC_SUM dir=inout sim_pinnumber=10}
L 7 -120 180 -100 180 {}
T {IC_SUM} -95 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=IC_HOT dir=inout sim_pinnumber=11}
L 7 -120 200 -100 200 {}
T {IC_HOT} -95 194 0 0 0.15 0.15 {}
