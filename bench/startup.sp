ptat start-up over supply sequences and enable toggles
.include $ROOT/bench/drive.spice
.include $ROOT/spice/ctat_gen.spice
.include $ROOT/spice/oribrix_core.spice
.param forced=1 code_x=32
* gear integration: on trapezoidal steps the vddl cycle at ff_hot stopped with a time step too
* small in Q1 at 143 us, once the drawn dac array joined the core. With the ptat core extracted
* it stopped there in Q2 on a 200 ns largest step too, so the step is 100 ns.
.option method=gear

* vdd first and fast, then vddl and enable; an enable toggle; vddl first with a slow vdd ramp;
* a vddl cycle under vdd; vddl first with a fast vdd ramp; vdd first and slow, vddl after it
vdd VDD 0 pwl(0 {vdd*forced} 1u {vdd} 56u {vdd} 57u {vdd*forced} 60u {vdd*forced} 110u {vdd}
+ 170u {vdd} 171u {vdd*forced} 175u {vdd*forced} 176u {vdd} 200u {vdd} 201u {vdd*forced} 205u {vdd*forced} 255u {vdd})
vddl VDDL 0 pwl(0 {vddl*forced} 10u {vddl*forced} 11u {vddl} 140u {vddl} 141u {vddl*forced} 150u {vddl*forced} 151u {vddl}
+ 197u {vddl} 198u {vddl*forced} 260u {vddl*forced} 261u {vddl})
vddl_logic VDDL_LOGIC 0 pwl(0 {vddl*forced} 10u {vddl*forced} 11u {vddl})
ven en_s 0 pwl(0 {vddl*forced} 12u {vddl*forced} 12.005u {vddl} 32u {vddl} 32.005u 0 37u 0 37.005u {vddl})
vlow low_s 0 0
vhigh high_s 0 pwl(0 {vddl*forced} 10u {vddl*forced} 11u {vddl})
xden en_s EN VDDL_LOGIC 0 drive
xdrange low_s RANGE VDDL_LOGIC 0 drive
xdt0 low_s T0 VDDL_LOGIC 0 drive
xdt1 low_s T1 VDDL_LOGIC 0 drive
xdt2 low_s T2 VDDL_LOGIC 0 drive
xdt3 low_s T3 VDDL_LOGIC 0 drive
xdt4 low_s T4 VDDL_LOGIC 0 drive
xdt5 high_s T5 VDDL_LOGIC 0 drive
xdut VDD VDDL 0 EN RANGE T0 T1 T2 T3 T4 T5 LEG_A LEG_B oribrix_core
rga LEG_A 0 10k
rgb LEG_B 0 10k
cga LEG_A 0 10p
cgb LEG_B 0 10p

* the operating point is forced into the running state
.nodeset v(xdut.pg)={vdd-1.1} v(xdut.pc)={vdd-1.5}

.control
save v(xdut.xptat.r2) v(xdut.xptat.e2)
op
* the core current is read as its drop across r_p
let forced_mv = (v(xdut.xptat.r2) - v(xdut.xptat.e2)) * 1e3
print forced_mv
set forced_value = "$&forced_mv"
alterparam forced=0
reset
tran 20n 285u 0 100n
let drop = v(xdut.xptat.r2) - v(xdut.xptat.e2)
* resampled on the 20 ns step, so that index k is k times 20 ns
linearize drop
let after_power_up = drop[1500]
let after_toggle = drop[2750]
let after_slow_vdd = drop[6900]
let after_vddl_cycle = drop[8400]
let after_fast_vdd = drop[9750]
let after_slow_vdd_first = drop[14000]
let asleep = drop[1750]
print asleep
let current_ratio = after_power_up / $forced_value * 1e3
if after_toggle / $forced_value * 1e3 < current_ratio
  let current_ratio = after_toggle / $forced_value * 1e3
end
if after_slow_vdd / $forced_value * 1e3 < current_ratio
  let current_ratio = after_slow_vdd / $forced_value * 1e3
end
if after_vddl_cycle / $forced_value * 1e3 < current_ratio
  let current_ratio = after_vddl_cycle / $forced_value * 1e3
end
if after_fast_vdd / $forced_value * 1e3 < current_ratio
  let current_ratio = after_fast_vdd / $forced_value * 1e3
end
if after_slow_vdd_first / $forced_value * 1e3 < current_ratio
  let current_ratio = after_slow_vdd_first / $forced_value * 1e3
end
print current_ratio
.endc
.end
