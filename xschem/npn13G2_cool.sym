v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=vertical_npn
format="@spiceprefix@name @pinlist npn13G2 Nx=@Nx selft=0"
lvs_format="Q@name @pinlist npn13G2 le=900e-9 we=70.0n m=@Nx"
template="name=Q1
spiceprefix=X
Nx=1
"
}
V {}
S {}
E {}
L 4 0 -15 0 15 {}
L 4 -20 0 0 0 {}
L 4 0 -7 20 -22 {}
L 4 20 -22 20 -30 {}
L 4 0 7 20 22 {}
L 4 20 22 20 30 {}
L 4 12 20 20 22 {}
L 4 15 14 20 22 {}
L 4 10 0 20 0 {}
T {@name} 25 -20 0 0 0.2 0.2 {}
T {npn13G2 Nx=@Nx, no self-heating} 25 8 0 0 0.15 0.15 {}
B 5 17.5 -32.5 22.5 -27.5 {name=C dir=inout sim_pinnumber=1}
B 5 -22.5 -2.5 -17.5 2.5 {name=B dir=in sim_pinnumber=2}
B 5 17.5 27.5 22.5 32.5 {name=E dir=inout sim_pinnumber=3}
B 5 17.5 -2.5 22.5 2.5 {name=S dir=in sim_pinnumber=4}
