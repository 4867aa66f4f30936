.subckt trim_dac VDD VSS EN DG IFS_D PCL T0 T1 T2 T3 T4 T5 T0_B T1_B T2_B T3_B T4_B T5_B LEG_B DUMP

* dac diode, thirty-two units fed by i_dref on dg, twice the gm of sixteen for a faster gate line
* long and narrow, 0.2 V overdrive at 25 nA and 10 um2 for a 2% unit sigma
XMD1 DD1 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD1C DG PCL DD1 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD2 DD2 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD2C DG PCL DD2 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD3 DD3 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD3C DG PCL DD3 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD4 DD4 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD4C DG PCL DD4 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD5 DD5 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD5C DG PCL DD5 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD6 DD6 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD6C DG PCL DD6 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD7 DD7 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD7C DG PCL DD7 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD8 DD8 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD8C DG PCL DD8 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD9 DD9 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD9C DG PCL DD9 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD10 DD10 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD10C DG PCL DD10 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD11 DD11 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD11C DG PCL DD11 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD12 DD12 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD12C DG PCL DD12 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD13 DD13 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD13C DG PCL DD13 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD14 DD14 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD14C DG PCL DD14 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD15 DD15 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD15C DG PCL DD15 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD16 DD16 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD16C DG PCL DD16 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD17 DD17 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD17C DG PCL DD17 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD18 DD18 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD18C DG PCL DD18 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD19 DD19 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD19C DG PCL DD19 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD20 DD20 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD20C DG PCL DD20 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD21 DD21 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD21C DG PCL DD21 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD22 DD22 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD22C DG PCL DD22 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD23 DD23 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD23C DG PCL DD23 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD24 DD24 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD24C DG PCL DD24 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD25 DD25 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD25C DG PCL DD25 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD26 DD26 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD26C DG PCL DD26 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD27 DD27 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD27C DG PCL DD27 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD28 DD28 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD28C DG PCL DD28 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD29 DD29 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD29C DG PCL DD29 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD30 DD30 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD30C DG PCL DD30 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD31 DD31 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD31C DG PCL DD31 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMD32 DD32 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMD32C DG PCL DD32 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1

* bit 0, 1 unit
XMU1 DU1 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU1C G0 PCL DU1 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMSL0 LEG_B T0_B G0 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMSD0 DUMP T0 G0 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* bit 1, 2 units
XMU2 DU2 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU2C G1 PCL DU2 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU3 DU3 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU3C G1 PCL DU3 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMSL1 LEG_B T1_B G1 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMSD1 DUMP T1 G1 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* bit 2, 4 units
XMU4 DU4 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU4C G2 PCL DU4 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU5 DU5 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU5C G2 PCL DU5 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU6 DU6 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU6C G2 PCL DU6 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU7 DU7 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU7C G2 PCL DU7 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMSL2 LEG_B T2_B G2 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMSD2 DUMP T2 G2 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* bit 3, 8 units
XMU8 DU8 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU8C G3 PCL DU8 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU9 DU9 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU9C G3 PCL DU9 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU10 DU10 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU10C G3 PCL DU10 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU11 DU11 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU11C G3 PCL DU11 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU12 DU12 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU12C G3 PCL DU12 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU13 DU13 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU13C G3 PCL DU13 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU14 DU14 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU14C G3 PCL DU14 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU15 DU15 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU15C G3 PCL DU15 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMSL3 LEG_B T3_B G3 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMSD3 DUMP T3 G3 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* bit 4, 16 units
XMU16 DU16 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU16C G4 PCL DU16 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU17 DU17 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU17C G4 PCL DU17 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU18 DU18 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU18C G4 PCL DU18 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU19 DU19 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU19C G4 PCL DU19 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU20 DU20 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU20C G4 PCL DU20 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU21 DU21 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU21C G4 PCL DU21 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU22 DU22 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU22C G4 PCL DU22 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU23 DU23 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU23C G4 PCL DU23 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU24 DU24 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU24C G4 PCL DU24 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU25 DU25 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU25C G4 PCL DU25 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU26 DU26 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU26C G4 PCL DU26 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU27 DU27 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU27C G4 PCL DU27 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU28 DU28 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU28C G4 PCL DU28 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU29 DU29 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU29C G4 PCL DU29 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU30 DU30 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU30C G4 PCL DU30 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU31 DU31 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU31C G4 PCL DU31 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMSL4 LEG_B T4_B G4 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMSD4 DUMP T4 G4 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* bit 5, 32 units
XMU32 DU32 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU32C G5 PCL DU32 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU33 DU33 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU33C G5 PCL DU33 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU34 DU34 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU34C G5 PCL DU34 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU35 DU35 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU35C G5 PCL DU35 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU36 DU36 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU36C G5 PCL DU36 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU37 DU37 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU37C G5 PCL DU37 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU38 DU38 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU38C G5 PCL DU38 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU39 DU39 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU39C G5 PCL DU39 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU40 DU40 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU40C G5 PCL DU40 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU41 DU41 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU41C G5 PCL DU41 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU42 DU42 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU42C G5 PCL DU42 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU43 DU43 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU43C G5 PCL DU43 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU44 DU44 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU44C G5 PCL DU44 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU45 DU45 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU45C G5 PCL DU45 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU46 DU46 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU46C G5 PCL DU46 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU47 DU47 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU47C G5 PCL DU47 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU48 DU48 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU48C G5 PCL DU48 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU49 DU49 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU49C G5 PCL DU49 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU50 DU50 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU50C G5 PCL DU50 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU51 DU51 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU51C G5 PCL DU51 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU52 DU52 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU52C G5 PCL DU52 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU53 DU53 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU53C G5 PCL DU53 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU54 DU54 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU54C G5 PCL DU54 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU55 DU55 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU55C G5 PCL DU55 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU56 DU56 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU56C G5 PCL DU56 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU57 DU57 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU57C G5 PCL DU57 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU58 DU58 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU58C G5 PCL DU58 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU59 DU59 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU59C G5 PCL DU59 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU60 DU60 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU60C G5 PCL DU60 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU61 DU61 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU61C G5 PCL DU61 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU62 DU62 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU62C G5 PCL DU62 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMU63 DU63 DG VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMU63C G5 PCL DU63 VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMSL5 LEG_B T5_B G5 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMSD5 DUMP T5 G5 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* fast start of the dac gate line
* four-unit replica against the threshold on ifs_d
XMFR IFS_D DG VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMFB DG IFS_D VSS VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1

* sleep clamps
XMOFF1 DG EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMOFF2 IFS_D EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends
