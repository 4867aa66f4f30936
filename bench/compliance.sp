leg current against leg voltage, high range
.include $ROOT/bench/drive.spice
.include $ROOT/spice/ctat_gen.spice
.include $ROOT/spice/oribrix_core.spice
.include $ROOT/bench/harness.spice
.include $ROOT/bench/code_static.spice
.param range_x=1

ven en_s 0 {vddl}
vleg sweep 0 0
vma LEG_A sweep 0
vmb LEG_B sweep 0

.control
save i(vma) i(vmb)
dc vleg 0 1.7 0.05
write compliance.raw i(vma) i(vmb)
let ia = i(vma)
let ib = i(vmb)

* 0 to 1.4 V, points 0 to 28
let shift_a = (vecmax(ia[0,28]) - vecmin(ia[0,28])) / mean(ia[0,28]) * 100
let shift_b = (vecmax(ib[0,28]) - vecmin(ib[0,28])) / mean(ib[0,28]) * 100
compose shifts values shift_a shift_b
let leg_shift_pct = vecmax(shifts)
print leg_shift_pct

* up to 1.7 V, an 11.5 kOhm gauge at full strain and 125 C with the wake's overshoot
let shift_a = (vecmax(ia) - vecmin(ia)) / mean(ia) * 100
let shift_b = (vecmax(ib) - vecmin(ib)) / mean(ib) * 100
compose shifts values shift_a shift_b
let leg_shift_peak_pct = vecmax(shifts)
print leg_shift_peak_pct
.endc
.end
