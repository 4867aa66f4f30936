* logic input as the chip's own logic would drive it, a kit buffer on vddl

.subckt drive IN OUT VDDL VSS
xbuf OUT IN VDDL VSS sg13g2_buf_1
.ends
