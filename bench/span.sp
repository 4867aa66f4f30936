span error over temperature, before trim
.include $ROOT/bench/gauge.spice
.include $ROOT/bench/drive.spice
.include $ROOT/spice/ctat_gen.spice
.include $ROOT/spice/oribrix_core.spice
.include $ROOT/bench/harness.spice
.include $ROOT/bench/code_static.spice
.param strain_x=0
.param range_x={range}

ven en_s 0 {vddl}
xgauge LEG_A LEG_B 0 gauge r0={r0} strain={strain_x}

.control
* each dc analysis starts with gmin stepping; from the hot end down in 5 C steps every point
* converges from the last, and the grid resolves the corner of the i_hot knee
save v(leg_a) v(leg_b)
dc temp 125 -40 -5
write zero.raw v(leg_a) v(leg_b)
alterparam strain_x=2.5e-4
reset
dc temp 125 -40 -5
write full.raw v(leg_a) v(leg_b)
.endc
.end
