whole circuit with its sequencer, power-up in both orders and three wakes
.include $ROOT/bench/gauge.spice
.include $ROOT/bench/drive.spice
.include $ROOT/build/synth/wake_seq.spice
.include $ROOT/spice/ctat_gen.spice
.include $ROOT/spice/oribrix_core.spice
.include $ROOT/spice/oribrix.spice

* vddl first with vdd 2 us later; at 32 us vddl drops and returns under vdd
* the switched sequencer supply stops the trapezoidal method at clock edges, and at ss_cold
* gear with the default truncation tolerance stopped in a sleeping npn at the first wake's edge
.option method=gear trtol=5

vdd VDD 0 pwl(0 0 2u 0 3u {vdd})
vddl VDDL 0 pwl(0 0 1u {vddl} 32u {vddl} 32.5u 0 34u 0 34.5u {vddl})

* wakes at 5 us (low range, code 57), 19 us (high range, code 32) and 37 us (low range, code 32),
* each 12 us long; half a microsecond into each wake, before the sequencer's own capture two falling
* clock edges later, range and trim change to a setting that must wait for the next wake, and the
* setting of the next wake is applied while awake (9 us and 23 us)
vclk clk_s 0 pulse(0 {vddl} 0.5u 5n 5n 0.495u 1u)
vrst rst_s 0 pwl(0 0 4u 0 4.005u {vddl} 32u {vddl} 32.005u 0 36u 0 36.005u {vddl})
vwake wake_s 0 pwl(0 0 5u 0 5.005u {vddl} 17u {vddl} 17.005u 0 19u 0 19.005u {vddl} 31u {vddl} 31.005u 0 37u 0 37.005u {vddl} 49u {vddl} 49.005u 0)
vrange range_s 0 pwl(0 0 5.5u 0 5.505u {vddl} 19.5u {vddl} 19.505u 0 37.5u 0 37.505u {vddl})
* codes 57, 9 from 5.5 us, 32 from 9 us, 57 from 19.5 us, 32 from 23 us and 9 from 37.5 us
vt5 t5_s 0 pwl(0 {vddl} 5.5u {vddl} 5.505u 0 9u 0 9.005u {vddl} 37.5u {vddl} 37.505u 0)
vt4 t4_s 0 pwl(0 {vddl} 5.5u {vddl} 5.505u 0 19.5u 0 19.505u {vddl} 23u {vddl} 23.005u 0)
vt3 t3_s 0 pwl(0 {vddl} 9u {vddl} 9.005u 0 19.5u 0 19.505u {vddl} 23u {vddl} 23.005u 0 37.5u 0 37.505u {vddl})
vt2 t2_s 0 0
vt1 t1_s 0 0
vt0 t0_s 0 pwl(0 {vddl} 9u {vddl} 9.005u 0 19.5u 0 19.505u {vddl} 23u {vddl} 23.005u 0 37.5u 0 37.505u {vddl})
xdclk clk_s CLK VDDL 0 drive
xdrst rst_s RST_N VDDL 0 drive
xdwake wake_s WAKE VDDL 0 drive
xdrange range_s RANGE_IN VDDL 0 drive
xdt5 t5_s TRIM_IN5 VDDL 0 drive
xdt4 t4_s TRIM_IN4 VDDL 0 drive
xdt3 t3_s TRIM_IN3 VDDL 0 drive
xdt2 t2_s TRIM_IN2 VDDL 0 drive
xdt1 t1_s TRIM_IN1 VDDL 0 drive
xdt0 t0_s TRIM_IN0 VDDL 0 drive

xdut VDD VDDL 0 CLK RST_N WAKE RANGE_IN TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 READY LEG_A LEG_B oribrix
* ready drives a logic input
xready READY ready_load VDDL 0 drive

* gauge without mismatch, so that code 32 gives equal leg currents, at its 11.5 kOhm end and
* full strain, where the legs sit highest
vma LEG_A gauge_a 0
vmb LEG_B gauge_b 0
xgauge gauge_a gauge_b 0 gauge r0=11.5k strain=2.5e-4

.control
save i(vma) i(vmb) v(ready) v(wake) v(vddl) v(xdut.vddl_seq) v(xdut.xcore.xptat.e1) v(xdut.xcore.xptat.e2) v(xdut.xcore.vbe)
tran 20n 50u
write top.raw i(vma) i(vmb) v(ready) v(wake)

* switched sequencer supply while awake
meas tran vddl_level find v(vddl) at=10u
meas tran seq_low_1 min v(xdut.vddl_seq) from=6u to=17u
meas tran seq_low_2 min v(xdut.vddl_seq) from=20u to=31u
meas tran seq_low_3 min v(xdut.vddl_seq) from=38u to=49u
compose seq_lows values seq_low_1 seq_low_2 seq_low_3
let seq_supply_drop_mv = (vddl_level - vecmin(seq_lows)) * 1000
print seq_supply_drop_mv

* ready asleep and while the sequencer's supply comes up
meas tran ready_asleep_1 max v(ready) from=0 to=5.4u
meas tran ready_asleep_2 max v(ready) from=17.1u to=19.4u
meas tran ready_asleep_3 max v(ready) from=31.1u to=37.4u
compose ready_highs values ready_asleep_1 ready_asleep_2 ready_asleep_3
let ready_asleep_v = vecmax(ready_highs)
print ready_asleep_v

meas tran vce_ptat_unit max v(xdut.xcore.xptat.e1)
meas tran vce_ptat_array max v(xdut.xcore.xptat.e2)
meas tran vce_ctat max v(xdut.xcore.vbe)
compose vces values vce_ptat_unit vce_ptat_array vce_ctat
let vce_max_v = vecmax(vces)
print vce_max_v
.endc
.end
