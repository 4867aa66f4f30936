trim dac leg b current for every code
.include $ROOT/bench/drive.spice
.include $ROOT/spice/ctat_gen.spice
.include $ROOT/spice/oribrix_core.spice
.include $ROOT/bench/harness.spice
.include $ROOT/bench/code_staircase.spice
.param range_x={range}

ven en_s 0 {vddl}
* a 10 kOhm gauge at 27 C, with its voltage, as seen by the legs
vma LEG_A gauge_a 0
vmb LEG_B gauge_b 0
rga gauge_a 0 10k
rgb gauge_b 0 10k

.control
let dac_code = vector(64)
let leg_b = vector(64)
let leg_a = vector(64)
save i(vma) i(vmb)
* a transient staircase, because a dc sweep flips the level shifters' latches at every code
tran 50n 13.8u
let leg_b_all = i(vmb)
let leg_a_all = i(vma)
linearize leg_b_all leg_a_all
* code k holds from 1 us + k 0.2 us on, sampled 0.15 us in, index 23 + 4 k on the 50 ns grid
let k = 0
while k < 64
  let index = 23 + 4 * k
  let const.leg_b[k] = leg_b_all[index]
  let const.leg_a[k] = leg_a_all[index]
  let k = k + 1
end
setplot new
let code = const.dac_code
let i_leg_b = const.leg_b
let i_leg_a = const.leg_a
setscale code
write dnl.raw code i_leg_b i_leg_a
.endc
.end
