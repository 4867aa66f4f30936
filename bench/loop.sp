ctat loop gain through a tian probe at the ota input
.include $ROOT/bench/drive.spice
.param range_x=0

vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}
ven EN_H 0 {vdd}
venb EN_HB 0 0

* bias from the ptat core as in the chip
xptat VDD 0 EN_H EN_HB PG PC VBE IP_TAIL IP_ONB ISUM IP_HOT NC IP_FS ptat_core
xcore VDD 0 EN_H EN_HB PC VBE IP_FS PGC VRC ISUM H ctat_core
xota VDD 0 EN_HB PROBE_R VBE PGC IP_TAIL IP_ONB ctat_ota

* loads the ptat and ctat copies see in the chip
xsum VDD 0 EN_H EN_HB 0 VDD ISUM IP_HOT H NC LG DG PCL IFS_L IFS_D sum_mirror
rlg VDD LG 1meg
rdg VDD DG 1meg
rpcl VDD PCL 1meg
rfsl VDD IFS_L 1meg
rfsd VDD IFS_D 1meg

* tian probe, loop broken between the r_c node and the ota input
vprobe PROBE_R VRC dc 0 ac 1
iprobe 0 VRC dc 0 ac 0

.control
save v(vrc) i(vprobe)
ac dec 20 100 1g
let v_voltage = v(vrc)
let i_voltage = -i(vprobe)
alter iprobe acmag=1
alter vprobe acmag=0
ac dec 20 100 1g
let v_current = v(vrc)
let i_current = -i(vprobe)
let i1 = ac1.i_voltage
let z_left = i_current / i1
let z_right = v_current / i_current
let forward = 1 - (1 - i_current) * i_current / (i1 * v_current)
let loop_gain = -forward * z_right / (z_left + z_right)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=$&crossover_hz
let phase_margin_deg = 180 + phase_at_crossover
let dc_gain_db = loop_db[0]
print dc_gain_db crossover_hz phase_margin_deg
.endc
.end
