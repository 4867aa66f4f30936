* oribrix, the analog core under its wake sequencer

.subckt oribrix VDD VDDL VSS CLK RST_N WAKE RANGE_IN TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 READY LEG_A LEG_B
xseq VDDL VSS CLK RST_N WAKE RANGE_IN TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 EN RANGE T5 T4 T3 T2 T1 T0 READY wake_seq
xcore VDD VDDL VSS EN RANGE T0 T1 T2 T3 T4 T5 LEG_A LEG_B oribrix_core
.ends
