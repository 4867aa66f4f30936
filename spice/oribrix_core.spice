* oribrix analog core, every block as transistors

.subckt oribrix_core VDD VDDL VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 LEG_A LEG_B

* logic to 3.3 V
xls_en VDD VDDL VSS EN EN_H EN_HB level_shifter
xls_range VDD VDDL VSS RANGE RANGE_H RANGE_HB level_shifter
xls_t0 VDD VDDL VSS TRIM0 T0 T0_B level_shifter
xls_t1 VDD VDDL VSS TRIM1 T1 T1_B level_shifter
xls_t2 VDD VDDL VSS TRIM2 T2 T2_B level_shifter
xls_t3 VDD VDDL VSS TRIM3 T3 T3_B level_shifter
xls_t4 VDD VDDL VSS TRIM4 T4 T4_B level_shifter
xls_t5 VDD VDDL VSS TRIM5 T5 T5_B level_shifter

* bias
xptat VDD VSS EN_H EN_HB PG PC VBE IP_TAIL IP_ONB ISUM IP_HOT NC IP_FS ptat_core
xctat VDD VSS EN_H EN_HB PC VBE IP_TAIL IP_ONB IP_FS ISUM H ctat_gen

* sum and legs
xsum VDD VSS EN_H EN_HB RANGE_H RANGE_HB ISUM IP_HOT H NC LG DG PCL IFS_L IFS_D sum_mirror
xlegs VDD VSS EN_H RANGE_H RANGE_HB LG IFS_L PCL LEG_A LEG_B output_legs
xdac VDD VSS EN_H DG IFS_D T0 T1 T2 T3 T4 T5 T0_B T1_B T2_B T3_B T4_B T5_B LEG_B VSS trim_dac

* leg outputs to the pads, estimated from the floorplan
cwire_la LEG_A VSS 0.2p
cwire_lb LEG_B VSS 0.2p
.ends
