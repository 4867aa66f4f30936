power-down current of the whole circuit, clock stopped as wake falls
.include $ROOT/bench/gauge.spice
.include $ROOT/bench/drive.spice
.include $ROOT/build/synth/wake_seq.spice
.include $ROOT/spice/ctat_gen.spice
.include $ROOT/spice/oribrix_core.spice
.include $ROOT/spice/oribrix.spice

vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}
* the bench's own logic, so that only the circuit's supply current is counted
vddl_logic VDDL_LOGIC 0 {vddl}

* the clock from 2.5 us, a high-range wake at 3 us; at 13 us wake falls and the last clock
* edge has passed
vclk clk_s 0 pwl(0 0 2.5u 0 2.505u {vddl} 3u {vddl} 3.005u 0 3.5u 0 3.505u {vddl} 4u {vddl} 4.005u 0
+ 4.5u 0 4.505u {vddl} 5u {vddl} 5.005u 0 5.5u 0 5.505u {vddl} 6u {vddl} 6.005u 0 6.5u 0 6.505u {vddl}
+ 7u {vddl} 7.005u 0 7.5u 0 7.505u {vddl} 8u {vddl} 8.005u 0 8.5u 0 8.505u {vddl} 9u {vddl} 9.005u 0
+ 9.5u 0 9.505u {vddl} 10u {vddl} 10.005u 0 10.5u 0 10.505u {vddl} 11u {vddl} 11.005u 0 11.5u 0 11.505u {vddl}
+ 12u {vddl} 12.005u 0 12.5u 0 12.505u {vddl} 13u {vddl} 13.005u 0)
vrst rst_s 0 pwl(0 0 1u 0 1.005u {vddl})
vwake wake_s 0 pwl(0 0 3u 0 3.005u {vddl} 13u {vddl} 13.005u 0)
vrange range_s 0 {vddl}
vt5 t5_s 0 {vddl}
vlow low_s 0 0
xdclk clk_s CLK VDDL_LOGIC 0 drive
xdrst rst_s RST_N VDDL_LOGIC 0 drive
xdwake wake_s WAKE VDDL_LOGIC 0 drive
xdrange range_s RANGE_IN VDDL_LOGIC 0 drive
xdt5 t5_s TRIM_IN5 VDDL_LOGIC 0 drive
xdt4 low_s TRIM_IN4 VDDL_LOGIC 0 drive
xdt3 low_s TRIM_IN3 VDDL_LOGIC 0 drive
xdt2 low_s TRIM_IN2 VDDL_LOGIC 0 drive
xdt1 low_s TRIM_IN1 VDDL_LOGIC 0 drive
xdt0 low_s TRIM_IN0 VDDL_LOGIC 0 drive

xdut VDD VDDL 0 CLK RST_N WAKE RANGE_IN TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 READY LEG_A LEG_B oribrix
xready READY ready_load VDDL_LOGIC 0 drive
xgauge LEG_A LEG_B 0 gauge r0=10k

.control
save i(vdd) i(vddl) v(ready)
tran 20n 27u
meas tran ready_high find v(ready) at=12.9u
meas tran i_vdd avg i(vdd) from=19u to=27u
meas tran i_vddl avg i(vddl) from=19u to=27u
let supply_ua = -(i_vdd + i_vddl) * 1e6
print supply_ua
.endc
.end
