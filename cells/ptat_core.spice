.subckt ptat_core VDD VSS EN EN_B PG PC IP_Q3 IP_TAIL IP_ONB IP_SUM IP_HOT IP_NC IP_FS

* delta-vbe pair
* one unit for q1 and eight for q2, each its own instance for the centroid
XQ1 E1 E1 VSS VSS npn13G2 Nx=1
XQ2_1 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_2 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_3 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_4 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_5 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_6 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_7 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_8 E2 E2 VSS VSS npn13G2 Nx=1
* vt ln8 over 27k sets 2.0 uA, 104 squares
XRP R2 E2 VSS rppd w=1u l=104u m=1 b=0

* nmos pair
* diode side, 128 um2 so that its offset stays near 0.6 mV of the 54 mV
XMN1 N1 N1 E1 VSS sg13_hv_nmos w=16u l=8u ng=1 m=1
* degenerated side, same size, loop gain below one
XMN2 PG N1 R2 VSS sg13_hv_nmos w=16u l=8u ng=1 m=1

* cascoded pmos mirror
* 8/8 unit, 0.3 V overdrive at 2 uA, area for the sum share
XMP1 S1 PG VDD VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
XMP2 S2 PG VDD VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
* cascodes, short, only hold vds
XMPC1 N1 PC S1 VDD sg13_hv_pmos w=8u l=1u ng=1 m=1
XMPC2 PG PC S2 VDD sg13_hv_pmos w=8u l=1u ng=1 m=1

* cascode bias
* w/l one ninth of the unit gives about 3 overdrives below vdd
XMPB PC PC VDD VDD sg13_hv_pmos w=1u l=9u ng=1 m=1
* half-unit copy sunk by the nmos bias leg, not cascoded because pc does not exist before it runs
XMPB1 NB PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XMNB1 NB NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMNB2 PC NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1

* start-up
* long pull-up, about 0.5 uA, loses to the core copy below
XMSP X EN_B VDD VDD sg13_hv_pmos w=0.5u l=100u ng=1 m=1
* core copy on the nmos gate line, tens of uA once running
XMSC X N1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* pulls the pmos gate line down while the core is off, weak so that the core does not overshoot
XMSU PG X VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1

* sleep clamps
XMOFF1 PG EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMOFF2 PC EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMOFF3 X EN_B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMOFF4 N1 EN_B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1

* ptat outputs, unit copies
* q3 bias, 2 uA
XMO1 O1 PG VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMO1C IP_Q3 PC O1 VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
* ota tail, 1 uA
XMO2 O2 PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XMO2C IP_TAIL PC O2 VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
* ota nmos bias, 1 uA
XMO3 O3 PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XMO3C IP_ONB PC O3 VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
* ptat share of the sum, 2 uA
XMO4 O4 PG VDD VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
XMO4C IP_SUM PC O4 VDD sg13_hv_pmos w=8u l=1u ng=1 m=1
* rectifier sink reference, 1 uA, large because i_hot is a difference
XMO5 O5 PG VDD VDD sg13_hv_pmos w=4u l=8u ng=1 m=1
XMO5C IP_HOT PC O5 VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
* nmos cascode bias, 1 uA
XMO6 O6 PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XMO6C IP_NC PC O6 VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
* fast-start threshold, 1 uA
XMO7 O7 PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XMO7C IP_FS PC O7 VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends
