* bridge of two gauge elements, each fed by its own leg
* r(t) = r0 (1 + k1 dt) (1 +- gf(t) x), gf(t) = gf0 (1 + k2 dt)
* leg b carries the mismatch delta

.subckt gauge LEG_A LEG_B VSS r0=10k delta=0 strain=0 gf0=80 k1=900e-6 k2=-1440e-6
bga LEG_A VSS i = v(LEG_A, VSS) / (r0 * (1 + k1 * (temper - 27)) * (1 + gf0 * (1 + k2 * (temper - 27)) * strain))
bgb LEG_B VSS i = v(LEG_B, VSS) / (r0 * (1 + delta) * (1 + k1 * (temper - 27)) * (1 - gf0 * (1 + k2 * (temper - 27)) * strain))
* pad, bond wire and gauge lead
cla LEG_A VSS 10p
clb LEG_B VSS 10p
.ends
