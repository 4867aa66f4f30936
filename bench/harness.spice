* supplies, logic drivers and the core, shared by the core benches
* the deck provides en_s, the trim bits t0_s to t5_s and the loads on LEG_A and LEG_B

.param range_x=0

vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}

* logic side, its own supply so that the core's vddl current is seen alone
vddl_logic VDDL_LOGIC 0 {vddl}
vrange range_s 0 {vddl*range_x}
xden en_s EN VDDL_LOGIC 0 drive
xdrange range_s RANGE VDDL_LOGIC 0 drive
xdt0 t0_s T0 VDDL_LOGIC 0 drive
xdt1 t1_s T1 VDDL_LOGIC 0 drive
xdt2 t2_s T2 VDDL_LOGIC 0 drive
xdt3 t3_s T3 VDDL_LOGIC 0 drive
xdt4 t4_s T4 VDDL_LOGIC 0 drive
xdt5 t5_s T5 VDDL_LOGIC 0 drive

xdut VDD VDDL 0 EN RANGE T0 T1 T2 T3 T4 T5 LEG_A LEG_B oribrix_core
