oribrix_meas trim DAC bit weight cases
* tests/conftest.py runs it in build/test_cases before the suite
* the bits step through the static codes of bench/code_weights.spice
* linear: unit 0.1 uA, bit 5 short by 1.5 units, so code 32 steps down by 0.5 LSB
* coupled: 0.2 uA more whenever bits 0 and 4 are on together, which the bit weights cannot hold
.param vddl=1.2
.include ../../bench/code_weights.spice
vdd vdd 0 3.3
blinear vdd linear i = 96.8u + 0.1u*(v(t0_s) + 2*v(t1_s) + 4*v(t2_s) + 8*v(t3_s) + 16*v(t4_s) + 30.5*v(t5_s))/1.2
bcoupled vdd coupled i = 96.8u + 0.1u*(v(t0_s) + 2*v(t1_s) + 4*v(t2_s) + 8*v(t3_s) + 16*v(t4_s) + 32*v(t5_s))/1.2 + 0.2u*v(t0_s)*v(t4_s)/1.44
ileg_a vdd leg_a 100u
vlinear linear 0 0
vcoupled coupled 0 0
vla leg_a 0 0
.save i(vlinear) i(vcoupled) i(vla)

.control
set num_threads=1
tran 10n 37u
write meas_weights.raw
tran 10n 36.5u
write meas_weights_short.raw
.endc
.end
