trim dac array alone, bit weights from static codes
.include $ROOT/bench/code_weights.spice
.param range_x={range}

vdd VDD 0 {vdd}
ven EN 0 {vdd}

* i_dref and the fast-start sink of the summing mirror at tt, each a norton source with the
* port's output resistance and capacitance (bench/dref_port.sp); the ideal part is set so that
* the port gives its measured current at the voltage that it sat at in the core
.param dref_i={824.95n + 2474.65n*range_x} dref_r={4.778g - 2.833g*range_x}
.param dref_c={3.95f + 1.18f*range_x} dref_v={2.402 - 0.271*range_x}
.param fsd_i=52.34n fsd_r={2.624g - 0.266g*range_x} fsd_c=0.40f fsd_v={3.242 + 0.035*range_x}
idref DG 0 {dref_i - dref_v/dref_r}
rdref DG 0 {dref_r}
cdref DG 0 {dref_c}
ifsd IFS_D 0 {fsd_i - fsd_v/fsd_r}
rfsd IFS_D 0 {fsd_r}
cfsd IFS_D 0 {fsd_c}

* switch gates at the level shifters' levels, both phases, from the 5 ns edges of the codes
et0 T0 0 t0_s 0 {vdd/vddl}
et1 T1 0 t1_s 0 {vdd/vddl}
et2 T2 0 t2_s 0 {vdd/vddl}
et3 T3 0 t3_s 0 {vdd/vddl}
et4 T4 0 t4_s 0 {vdd/vddl}
et5 T5 0 t5_s 0 {vdd/vddl}
et0b T0_B 0 VDD T0 1
et1b T1_B 0 VDD T1 1
et2b T2_B 0 VDD T2 1
et3b T3_B 0 VDD T3 1
et4b T4_B 0 VDD T4 1
et5b T5_B 0 VDD T5 1

xdut VDD 0 EN DG IFS_D T0 T1 T2 T3 T4 T5 T0_B T1_B T2_B T3_B T4_B T5_B DAC_OUT 0 trim_dac

* leg b with a 10 kOhm gauge: the legs' share of its current, the gauge and its lead
vmb DAC_OUT LEG_B 0
ileg 0 LEG_B {24.2u * (1 + 3*range_x)}
rgb LEG_B 0 10k
clb LEG_B 0 10p
cwire_lb LEG_B 0 0.2p

.control
save i(vmb)
tran 50n 37u
write dnl.raw i(vmb)
.endc
.end
