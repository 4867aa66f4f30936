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
dc vleg 0 1.4 0.05
write compliance.raw i(vma) i(vmb)
let ia = i(vma)
let ib = i(vmb)
let shift_a = (vecmax(ia) - vecmin(ia)) / mean(ia) * 100
let shift_b = (vecmax(ib) - vecmin(ib)) / mean(ib) * 100
let leg_shift_pct = shift_a
if shift_b > shift_a
  let leg_shift_pct = shift_b
end
print leg_shift_pct
.endc
.end
