* a block with a two-bit bus, as the synthesis writes it

.subckt block VDD VSS clk d_1 d_0 q_1 q_0 en
.ends
