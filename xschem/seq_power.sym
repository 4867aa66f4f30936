v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 100 -100 100 -100 -20 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDL dir=inout sim_pinnumber=1}
L 7 -120 0 -100 0 {}
T {VDDL} -95 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout sim_pinnumber=2}
L 7 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WAKE dir=inout sim_pinnumber=3}
L 7 -120 40 -100 40 {}
T {WAKE} -95 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDDL_SEQ dir=inout sim_pinnumber=4}
L 7 100 0 120 0 {}
T {VDDL_SEQ} 95 -6 0 1 0.15 0.15 {}
