leg settling after enable, from a long sleep
.include $ROOT/bench/gauge.spice
.include $ROOT/bench/drive.spice
.include $ROOT/spice/ctat_gen.spice
.include $ROOT/spice/oribrix_core.spice
.include $ROOT/bench/harness.spice
.include $ROOT/bench/code_static.spice
.param range_x={range} code_x=57 r0_x=10k strain_x=0

* enable at 2 us with 5 ns edges
ven en_s 0 pulse(0 {vddl} 2u 5n 5n 1 2)
vma LEG_A gauge_a 0
vmb LEG_B gauge_b 0
xgauge gauge_a gauge_b 0 gauge r0={r0_x} strain={strain_x}

.control
* leg b's main part against leg a, from a wake at code 0 with no dac current in leg b;
* the dac's own devices are not probed, because the drawn array is simulated as extracted
alterparam code_x=0
reset
save i(vma) i(vmb)
tran 10n 10u
let last = length(time) - 1
let main_ratio = i(vmb)[last] / i(vma)[last]

* the gauge's ends at full strain: 11.5 kOhm at code 57 puts the legs highest, 8.5 kOhm at code 32
alterparam code_x=57
alterparam r0_x=11.5k
alterparam strain_x=2.5e-4
reset
save i(vma) i(vmb) v(xdut.ifs_d) v(xdut.dg) v(xdut.ifs_l) v(xdut.lg)
save v(xdut.xctat.xcore.z) v(xdut.xctat.pgc)
tran 10n 22.5u
let idac = i(vmb) - tran1.main_ratio * i(vma)
write wake_57.raw i(vma) i(vmb) idac

* fast starts released: each boost gate above the line that its pmos pulls, read from nets
* because the extracted leaves renumber their devices
let last = length(time) - 1
let boosts_on = v(xdut.xctat.xcore.z)[last] lt v(xdut.xctat.pgc)[last]
let boosts_on = boosts_on + (v(xdut.ifs_l)[last] lt v(xdut.lg)[last])
let boosts_on = boosts_on + (v(xdut.ifs_d)[last] lt v(xdut.dg)[last])
print boosts_on

alterparam code_x=32
alterparam r0_x=8.5k
reset
save i(vma) i(vmb)
tran 10n 22.5u
let idac = i(vmb) - tran1.main_ratio * i(vma)
write wake_32.raw i(vma) i(vmb) idac

* 8 C above the i_hot knee, near 42 C; reset reloads the deck's .temp, so the option follows it
alterparam code_x=57
alterparam r0_x=10k
alterparam strain_x=0
reset
option temp=50
save i(vma) i(vmb)
tran 10n 22.5u
let idac = i(vmb) - tran1.main_ratio * i(vma)
write wake_knee.raw i(vma) i(vmb) idac
.endc
.end
