leg settling after enable, from a long sleep
.include $ROOT/bench/gauge.spice
.include $ROOT/bench/drive.spice
.include $ROOT/spice/ctat_gen.spice
.include $ROOT/spice/oribrix_core.spice
.include $ROOT/bench/harness.spice
.include $ROOT/bench/code_static.spice
.param range_x={range} code_x=57

* enable at 2 us with 5 ns edges
ven en_s 0 pulse(0 {vddl} 2u 5n 5n 1 2)
vma LEG_A gauge_a 0
vmb LEG_B gauge_b 0
xgauge gauge_a gauge_b 0 gauge r0=10k

.control
save i(vma) i(vmb)
tran 10n 22.5u
write wake_57.raw i(vma) i(vmb)
alterparam code_x=32
reset
tran 10n 22.5u
write wake_32.raw i(vma) i(vmb)
* 8 C above the i_hot knee, near 42 C
alterparam code_x=57
option temp=50
reset
tran 10n 22.5u
write wake_knee.raw i(vma) i(vmb)
.endc
.end
