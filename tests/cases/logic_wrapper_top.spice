* kit cells, a two-bit block and an analog cell, for the logic wrapper tests

.subckt top VDD VDDL VSS CLK D0 D1 Q1 OUT
xbias VDDL VSS EN RAIL analog_cell
xinvert CLK_B CLK VDDL VSS sg13g2_inv_1
xhold HELD D0 VDDL VDDL VSS sg13g2_dlhq_1
xblock RAIL VSS CLK_B HELD D1 Q0 Q1
+ EN block
xout OUT Q0 EN VDDL VSS sg13g2_and2_1
.ends

.subckt bad_switched VDD VDDL VSS D Q Y
xpower VDDL VSS RAIL analog_cell
xinvert Y D RAIL VSS sg13g2_inv_1
xhold Q D RAIL VDDL VSS sg13g2_dlhq_1
.ends

.subckt bad_analog_driver VDD VDDL VSS Q
xsource VDDL VSS FROM_ANALOG analog_cell
xinvert Q FROM_ANALOG VDDL VSS sg13g2_inv_1
.ends

.subckt bad_pin_count VDDL VSS A Y
xinvert Y A VDDL sg13g2_inv_1
.ends
