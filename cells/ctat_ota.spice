.subckt ctat_ota VDD VSS EN_B INP INN OUT IP_TAIL IP_ONB

* pmos input pair, own well at the tail
* 1 uA tail, long for offset
XM1 F1 INP IP_TAIL IP_TAIL sg13_hv_pmos w=8u l=2u ng=1 m=1
XM2 F2 INN IP_TAIL IP_TAIL sg13_hv_pmos w=8u l=2u ng=1 m=1

* folding sinks, 1 uA each from the ptat bias
XM3 F1 NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM4 F2 NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1

* nmos cascodes
XM5 O1 IP_ONB F1 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XM6 OUT IP_ONB F2 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1

* pmos load mirror, reaches vdd - 0.2 V
XM7 O1 O1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XM8 OUT O1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1

* bias stack, 1 uA
* bottom diode sets the sinks
XMB1 NB NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
* top diode puts the cascode gate two vgs up
XMB2 IP_ONB IP_ONB NB VSS sg13_hv_nmos w=1u l=4u ng=1 m=1

* sleep clamp
XMOFF1 NB EN_B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends
