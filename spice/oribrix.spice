* oribrix, the analog core under its wake sequencer

.subckt oribrix VDD VDDL VSS CLK RST_N WAKE RANGE_IN TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 READY LEG_A LEG_B

* sequencer supply, switched off in sleep
xpower VDDL VSS WAKE VDDL_SEQ seq_power

* range and trim captured as wake rises, on the always-on supply
xcapture_open CAPTURE WAKE RST_N VDDL VSS sg13g2_nand2_1
xhold_range RANGE_HELD RANGE_IN CAPTURE VDDL VSS sg13g2_dlhq_1
xhold_t5 TRIM_HELD5 TRIM_IN5 CAPTURE VDDL VSS sg13g2_dlhq_1
xhold_t4 TRIM_HELD4 TRIM_IN4 CAPTURE VDDL VSS sg13g2_dlhq_1
xhold_t3 TRIM_HELD3 TRIM_IN3 CAPTURE VDDL VSS sg13g2_dlhq_1
xhold_t2 TRIM_HELD2 TRIM_IN2 CAPTURE VDDL VSS sg13g2_dlhq_1
xhold_t1 TRIM_HELD1 TRIM_IN1 CAPTURE VDDL VSS sg13g2_dlhq_1
xhold_t0 TRIM_HELD0 TRIM_IN0 CAPTURE VDDL VSS sg13g2_dlhq_1

* the sequencer stays cleared until two falling clock edges after wake, when its supply is up
* the wake flip-flops are cleared by reset as well, through the inverse of CAPTURE, because
* wake held high through a VDDL ramp otherwise leaves them unknown until the clock has run
* for two falling edges
xclock_b CLK_B CLK VDDL VSS sg13g2_inv_1
xwake_clear WAKE_CLEAR_N CAPTURE VDDL VSS sg13g2_inv_1
xwake_1 WAKE_1 CLK_B VDDL WAKE_CLEAR_N VDDL VSS sg13g2_dfrbpq_1
xwake_2 WAKE_SEQ CLK_B WAKE_1 WAKE_CLEAR_N VDDL VSS sg13g2_dfrbpq_1

xseq VDDL_SEQ VSS CLK RST_N WAKE_SEQ RANGE_HELD TRIM_HELD5 TRIM_HELD4 TRIM_HELD3 TRIM_HELD2 TRIM_HELD1 TRIM_HELD0 EN_SEQ RANGE T5 T4 T3 T2 T1 T0 READY_SEQ wake_seq

* enable and ready held low while the sequencer is off or coming up, because its outputs
* float in sleep and can pulse while its supply rises
xen EN EN_SEQ WAKE_SEQ VDDL VSS sg13g2_and2_1
xready READY READY_SEQ WAKE_SEQ VDDL VSS sg13g2_and2_1

xcore VDD VDDL VSS EN RANGE T0 T1 T2 T3 T4 T5 LEG_A LEG_B oribrix_core
.ends
