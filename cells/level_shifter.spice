.subckt level_shifter VDD VDDL VSS IN OUT OUT_B

* input inverter
* long channel, cuts the off leakage at ff_hot by an order of magnitude
XM1 in_b IN VDDL VDDL sg13_lv_pmos w=0.3u l=1u ng=1 m=1
* stacked with xm3, the pair leaks a quarter of one device at ff_hot
XM2 in_b IN in_stack VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* minimum length, longer lv nmos leak more in this kit
XM3 in_stack IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* latch
* pull-down for in high, beats xm7 with 1.08 v on its gate at ss_cold
XM4 latch_b IN latch_foot VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* enable, as wide as xm4, blocks a high in while vddl is still ramping
XM5 latch_foot vddl_ok VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* pull-down for in low, beats xm8 with 1.08 v on its gate at ss_cold
XM6 latch in_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* weak load, loses to xm4 at ss_cold and still charges latch_b in 2 ns
XM7 latch_b latch VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1
* weak load, loses to xm6 at ss_cold and still charges latch in 2 ns
XM8 latch latch_b VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1
* minimum size, full vdd on its gate overpowers xm8
XM9 latch vddl_off VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* output out, nor of latch_b and vddl_off
* series pull-up, twice the nmos width so the stack rises in about 1 ns
XM10 out_top vddl_off VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
* series pull-up, twice the nmos width so the stack rises in about 1 ns
XM11 OUT latch_b out_top VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
* minimum size, pulls 20 ff down in under 1 ns
XM12 OUT latch_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* minimum size, only holds out low while vddl is absent
XM13 OUT vddl_off VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* output out_b, nand of latch and vddl_ok
* pulls 20 ff up in about 1 ns
XM14 OUT_B latch VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
* minimum size, only holds out_b high while vddl is absent
XM15 OUT_B vddl_ok VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
* minimum size, the stack with xm17 pulls 20 ff down in about 1 ns
XM16 OUT_B latch out_b_foot VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* minimum size, the stack with xm16 pulls 20 ff down in about 1 ns
XM17 out_b_foot vddl_ok VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* vddl detector
* overpowers xm19 once vddl passes 0.6 v at ff_hot and 0.8 v at ss_cold
XM18 vddl_off VDDL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* long keeper, holds vddl_off at vdd and sets the release level of xm18
XM19 vddl_off vddl_ok VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
* 2 um, balances loss-detection speed against power-up margin
XM20 vddl_ok vddl_off VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1
* minimum size, pulls vddl_ok down against xm20
XM21 vddl_ok vddl_off VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* detector pull-up chain
* diode, long and narrow, the chain carries 0.1 na at ff_hot
XM22 chain1 chain1 VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
* diode, each one in the stack cuts the chain current with vddl up
XM23 chain2 chain2 chain1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
* diode, with three the chain still flags a lost vddl within 0.15 ms at ss_cold
XM24 chain3 chain3 chain2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
* long, gate on vddl, lets chain3 fall and opens the chain once vddl is lost
XM25 vddl_off VDDL chain3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1

.ends
