.subckt output_legs VDD VSS EN RANGE RANGE_B LG IFS_L PCL LEG_A LEG_B

* reference diode, four sections, three only in the high range
* a tenth of a leg section, 120k drops 0.3 V at 2.5 uA
XRR1 VDD SR1 VSS rppd w=2u l=920u m=1 b=0
XMR1 DR1 LG SR1 VDD sg13_hv_pmos w=1.5u l=1u ng=1 m=1
XMR1C LG PCL DR1 VDD sg13_hv_pmos w=1.5u l=0.5u ng=1 m=1
XRR2 VDD SR2 VSS rppd w=2u l=920u m=1 b=0
XMR2 DR2 LG SR2 VDD sg13_hv_pmos w=1.5u l=1u ng=1 m=1
XMR2C LG PCH DR2 VDD sg13_hv_pmos w=1.5u l=0.5u ng=1 m=1
XRR3 VDD SR3 VSS rppd w=2u l=920u m=1 b=0
XMR3 DR3 LG SR3 VDD sg13_hv_pmos w=1.5u l=1u ng=1 m=1
XMR3C LG PCH DR3 VDD sg13_hv_pmos w=1.5u l=0.5u ng=1 m=1
XRR4 VDD SR4 VSS rppd w=2u l=920u m=1 b=0
XMR4 DR4 LG SR4 VDD sg13_hv_pmos w=1.5u l=1u ng=1 m=1
XMR4C LG PCH DR4 VDD sg13_hv_pmos w=1.5u l=0.5u ng=1 m=1

* leg a, four sections of 25 uA
* 12k degeneration, 0.3 V, so the leg ratio rests on rppd matching; 4 um wide for 0.25% width mismatch
XRA1 VDD SA1 VSS rppd w=4u l=184u m=1 b=0
XMA1 DA1 LG SA1 VDD sg13_hv_pmos w=15u l=1u ng=1 m=1
XMA1C LEG_A PCL DA1 VDD sg13_hv_pmos w=15u l=0.5u ng=1 m=1
XRA2 VDD SA2 VSS rppd w=4u l=184u m=1 b=0
XMA2 DA2 LG SA2 VDD sg13_hv_pmos w=15u l=1u ng=1 m=1
XMA2C LEG_A PCH DA2 VDD sg13_hv_pmos w=15u l=0.5u ng=1 m=1
XRA3 VDD SA3 VSS rppd w=4u l=184u m=1 b=0
XMA3 DA3 LG SA3 VDD sg13_hv_pmos w=15u l=1u ng=1 m=1
XMA3C LEG_A PCH DA3 VDD sg13_hv_pmos w=15u l=0.5u ng=1 m=1
XRA4 VDD SA4 VSS rppd w=4u l=184u m=1 b=0
XMA4 DA4 LG SA4 VDD sg13_hv_pmos w=15u l=1u ng=1 m=1
XMA4C LEG_A PCH DA4 VDD sg13_hv_pmos w=15u l=0.5u ng=1 m=1

* leg b main part, 30/31 of leg a so that dac code 32 balances
* width scaled down and resistor length up by 31/30
XRB1 VDD SB1 VSS rppd w=4u l=190.13u m=1 b=0
XMB1 DB1 LG SB1 VDD sg13_hv_pmos w=14.52u l=1u ng=1 m=1
XMB1C LEG_B PCL DB1 VDD sg13_hv_pmos w=14.52u l=0.5u ng=1 m=1
XRB2 VDD SB2 VSS rppd w=4u l=190.13u m=1 b=0
XMB2 DB2 LG SB2 VDD sg13_hv_pmos w=14.52u l=1u ng=1 m=1
XMB2C LEG_B PCH DB2 VDD sg13_hv_pmos w=14.52u l=0.5u ng=1 m=1
XRB3 VDD SB3 VSS rppd w=4u l=190.13u m=1 b=0
XMB3 DB3 LG SB3 VDD sg13_hv_pmos w=14.52u l=1u ng=1 m=1
XMB3C LEG_B PCH DB3 VDD sg13_hv_pmos w=14.52u l=0.5u ng=1 m=1
XRB4 VDD SB4 VSS rppd w=4u l=190.13u m=1 b=0
XMB4 DB4 LG SB4 VDD sg13_hv_pmos w=14.52u l=1u ng=1 m=1
XMB4C LEG_B PCH DB4 VDD sg13_hv_pmos w=14.52u l=0.5u ng=1 m=1

* cascode bias, range independent because every section carries the same current
* same drop as a reference section
XRL VDD SL VSS rppd w=2u l=920u m=1 b=0
* w/l a ninth of the reference device, about three overdrives
XMCB PCL PCL SL VDD sg13_hv_pmos w=1u l=3u ng=1 m=1

* range switch on the cascode gates
XMS1 PCH RANGE_B PCL VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMS2 PCH RANGE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* fast start of the leg gate line
* small replica against the 1 uA threshold on ifs_l
XMFR IFS_L LG VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
* pulls the line down while the replica is below threshold
XMFB LG IFS_L VSS VDD sg13_hv_pmos w=1u l=1u ng=1 m=1

* sleep clamps
XMOFF1 LG EN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMOFF2 PCL EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMOFF3 IFS_L EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends
