* ctat generator, vbe forced across r_c by the ota and the pmos pass device

.subckt ctat_gen VDD VSS EN EN_B PC VBE IP_TAIL IP_ONB IP_FS IC_SUM IC_HOT
xcore VDD VSS EN EN_B PC VBE IP_FS PGC VRC IC_SUM IC_HOT ctat_core
xota VDD VSS EN_B VRC VBE PGC IP_TAIL IP_ONB ctat_ota
.ends
