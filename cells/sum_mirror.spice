.subckt sum_mirror VDD VSS EN EN_B RANGE RANGE_B ISUM IP_HOT H NC IREF IDREF IBL IFS_L IFS_D

* summing diode, low-voltage cascode
* ptat and ctat shares arrive on isum, about 4 uA at 0.2 V overdrive
XMND SD ISUM VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1
XMNDC ISUM NC SD VSS sg13_hv_nmos w=8u l=1u ng=1 m=1

* hot-end rectifier
* ptat sink reference, 1 uA
XMH1 IP_HOT IP_HOT VSS VSS sg13_hv_nmos w=4u l=16u ng=1 m=1
* ptat sink, its width sets the knee
XMH2 H IP_HOT VSS VSS sg13_hv_nmos w=4u l=16u ng=1 m=1
* pmos diode takes the excess of ptat over the ctat source on ic_hot
XMHP H H VDD VDD sg13_hv_pmos w=6u l=4u ng=1 m=1
* 0.3 copy sources i_hot into the sum, fitted for the least span error
XMHO ISUM H VDD VDD sg13_hv_pmos w=1.6u l=4u ng=1 m=1

* nmos cascode bias
* w/l one eighth of the unit at 1 uA puts the main devices 0.35 V above vdsat
XMNC NC NC VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 m=1

* i_ref, one unit always on and three more in the high range
* 2.5 uA each, sets the 25 uA legs with the tenfold leg mirror
XMR1 DR1 ISUM VSS VSS sg13_hv_nmos w=4.54u l=8u ng=1 m=1
XMR1C IREF NC DR1 VSS sg13_hv_nmos w=4.54u l=1u ng=1 m=1
XMR2 DR2 ISUM VSS VSS sg13_hv_nmos w=4.54u l=8u ng=1 m=1
XMR2C IREF NCH DR2 VSS sg13_hv_nmos w=4.54u l=1u ng=1 m=1
XMR3 DR3 ISUM VSS VSS sg13_hv_nmos w=4.54u l=8u ng=1 m=1
XMR3C IREF NCH DR3 VSS sg13_hv_nmos w=4.54u l=1u ng=1 m=1
XMR4 DR4 ISUM VSS VSS sg13_hv_nmos w=4.54u l=8u ng=1 m=1
XMR4C IREF NCH DR4 VSS sg13_hv_nmos w=4.54u l=1u ng=1 m=1

* i_dref, 0.32 of i_ref into 32 diode units, so that one dac unit is 0.1% of a leg
XMD1 DD1 ISUM VSS VSS sg13_hv_nmos w=1.62u l=8u ng=1 m=1
XMD1C IDREF NC DD1 VSS sg13_hv_nmos w=1.62u l=1u ng=1 m=1
XMD2 DD2 ISUM VSS VSS sg13_hv_nmos w=1.62u l=8u ng=1 m=1
XMD2C IDREF NCH DD2 VSS sg13_hv_nmos w=1.62u l=1u ng=1 m=1
XMD3 DD3 ISUM VSS VSS sg13_hv_nmos w=1.62u l=8u ng=1 m=1
XMD3C IDREF NCH DD3 VSS sg13_hv_nmos w=1.62u l=1u ng=1 m=1
XMD4 DD4 ISUM VSS VSS sg13_hv_nmos w=1.62u l=8u ng=1 m=1
XMD4C IDREF NCH DD4 VSS sg13_hv_nmos w=1.62u l=1u ng=1 m=1

* leg cascode bias sink, 2.5 uA in both ranges
XMB DB ISUM VSS VSS sg13_hv_nmos w=4.54u l=8u ng=1 m=1
XMBC IBL NC DB VSS sg13_hv_nmos w=4.54u l=1u ng=1 m=1

* fast-start thresholds
* leg line, 1 uA
XMF1 DF1 ISUM VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
XMF1C IFS_L NC DF1 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
* dac line, 70 nA, seven tenths of the replica's final current in the low range
XMF2 DF2 ISUM VSS VSS sg13_hv_nmos w=0.26u l=16u ng=1 m=1
XMF2C IFS_D NC DF2 VSS sg13_hv_nmos w=0.26u l=1u ng=1 m=1

* range switch on the cascode gates
XMS1 NC RANGE NCH VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMS2 NCH RANGE_B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1

* sleep clamps
XMOFF1 ISUM EN_B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMOFF2 IP_HOT EN_B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMOFF3 NC EN_B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMOFF4 H EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends
