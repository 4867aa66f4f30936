* a drawn leaf as magic extracts it: two fingers of one device with drain and source swapped,
* a finger of another length, one of another width, a dummy, two npn units and an npn dummy
.subckt leaf VDD VSS LG SA LEG_A E1
X0 da LG SA VDD sg13_hv_pmos ad=0.6p pd=4u as=0.3p ps=2u w=1.5u l=1u pre_layout=0
X1 SA LG da VDD sg13_hv_pmos ad=0.3p pd=2u as=0.6p ps=4u w=1.5u l=1u pre_layout=0
X2 LEG_A LG da VDD sg13_hv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.5u pre_layout=0
X8 da LG SA VDD sg13_hv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1.45u l=1u pre_layout=0
X3 VDD VDD VDD VDD sg13_hv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=1u pre_layout=0
X4 E1 E1 VSS VSS npn13g2 nx=1
X5 E1 E1 VSS VSS npn13g2 nx=1
X6 VSS VSS VSS VSS npn13g2 nx=1
X7 SA net_1 VSS rppd l=46u w=4u
Cw0 LG VDD 1.5e-15
.ends leaf
