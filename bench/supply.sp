supply current beyond the delivered excitation, awake
.include $ROOT/bench/gauge.spice
.include $ROOT/bench/drive.spice
.include $ROOT/spice/ctat_gen.spice
.include $ROOT/spice/oribrix_core.spice
.include $ROOT/bench/harness.spice
.include $ROOT/bench/code_static.spice
.param range_x={range} code_x=32

ven en_s 0 pulse(0 {vddl} 2u 5n 5n 1 2)
vma LEG_A gauge_a 0
vmb LEG_B gauge_b 0
xgauge gauge_a gauge_b 0 gauge r0=10k

.control
save i(vdd) i(vddl) i(vma) i(vmb)
tran 10n 22u
meas tran i_vdd avg i(vdd) from=12u to=22u
meas tran i_vddl avg i(vddl) from=12u to=22u
meas tran i_leg_a avg i(vma) from=12u to=22u
meas tran i_leg_b avg i(vmb) from=12u to=22u
let overhead_ua = (-i_vdd - i_vddl - i_leg_a - i_leg_b) * 1e6
print overhead_ua
.endc
.end
