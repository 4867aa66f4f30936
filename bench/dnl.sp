trim dac bit weights from static codes
.include $ROOT/bench/drive.spice
.include $ROOT/spice/ctat_gen.spice
.include $ROOT/spice/oribrix_core.spice
.include $ROOT/bench/harness.spice
.include $ROOT/bench/code_weights.spice
.param range_x={range}

ven en_s 0 {vddl}
* a 10 kOhm gauge at 27 C, with its voltage, as seen by the legs
vma LEG_A gauge_a 0
vmb LEG_B gauge_b 0
rga gauge_a 0 10k
rgb gauge_b 0 10k

.control
save i(vma) i(vmb)
* static codes in a transient, because a dc sweep can flip the level shifters' latches
tran 10n 37u 0 250n
write dnl.raw i(vma) i(vmb)
.endc
.end
