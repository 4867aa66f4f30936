.subckt ctat_core VDD VSS EN EN_B PC VBE IP_FS PGC VRC IC_SUM IC_HOT

* vbe, biased by a 2 uA ptat copy into VBE
XQ3 VBE VBE VSS VSS npn13G2 Nx=1

* pass device and r_c
* same unit as the ptat mirror, so pgc sits near pg
XMPP SP PGC VDD VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
XMPPC VRC PC SP VDD sg13_hv_pmos w=8u l=1u ng=1 m=1
* about 270k, sets i_c and with r_p the linear tc
XRC VRC VSS VSS rppd w=0.5u l=540u m=1 b=0

* miller compensation with nulling resistor
* 0.6 pF, 20 um square of mim; more slows the wake through the r_c node
XCC CM VRC cap_cmim w=20u l=20u m=1
* above 1/gm of the pass device, puts the zero in the left half plane
XRZ PGC CM VSS rppd w=0.5u l=300u m=1 b=0

* ctat copies
* sum share
XMC1 SC1 PGC VDD VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
XMC1C IC_SUM PC SC1 VDD sg13_hv_pmos w=8u l=1u ng=1 m=1
* rectifier source
XMC2 SC2 PGC VDD VDD sg13_hv_pmos w=4u l=8u ng=1 m=1
XMC2C IC_HOT PC SC2 VDD sg13_hv_pmos w=4u l=1u ng=1 m=1

* fast start of the pass gate
* 0.25 uA threshold, half the replica's final current
XMFD IP_FS IP_FS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMFS Z IP_FS VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1
* quarter-size replica of the pass device
XMFR Z PGC VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=1
* pulls the pass gate down while the replica is below threshold
XMFB PGC Z VSS VDD sg13_hv_pmos w=1u l=1u ng=1 m=1

* sleep clamps
XMOFF1 PGC EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMOFF2 Z EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMOFF3 IP_FS EN_B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends
