summing mirror outputs that feed the trim dac, their currents and source impedance
.include $ROOT/spice/ctat_gen.spice
.param range_x={range}

* the core without the dac, enable and range at the level shifters' output levels
vdd VDD 0 {vdd}
ven EN_H 0 {vdd}
venb EN_HB 0 0
vrange RANGE_H 0 {vdd*range_x}
vrangeb RANGE_HB 0 {vdd*(1 - range_x)}

xptat VDD 0 EN_H EN_HB PG PC VBE IP_TAIL IP_ONB ISUM IP_HOT NC IP_FS ptat_core
xctat VDD 0 EN_H EN_HB PC VBE IP_TAIL IP_ONB IP_FS ISUM H ctat_gen
xsum VDD 0 EN_H EN_HB RANGE_H RANGE_HB ISUM IP_HOT H NC LG IDREF PCL IFS_L IFS_D sum_mirror
xlegs VDD 0 EN_H RANGE_H RANGE_HB LG IFS_L PCL LEG_A LEG_B output_legs
cwire_lg LG VDD 0.3p
rga LEG_A 0 10k
rgb LEG_B 0 10k

* each port held at the voltage that the dac gives it in the core (dnl bench, tt, code 0, sample 1)
vdref IDREF 0 dc {2.402 - 0.271*range_x} ac 1
vfsd IFS_D 0 dc {3.242 + 0.035*range_x} ac 0

* a bare node carries what cshunt and rshunt put on every node; it is subtracted from each
* port, because the bench that uses these figures gets those loads on its own node again
vbare BARE 0 dc 0 ac 1

.control
save i(vdref) i(vfsd) i(vbare)
op
let dref_na = -i(vdref) * 1e9
let fsd_na = -i(vfsd) * 1e9
print dref_na fsd_na

* real part at 1 Hz, capacitance at 1 MHz
ac dec 1 1 1meg
let y = i(vbare) - i(vdref)
let dref_rout_gohm = 1 / real(y[0]) / 1e9
let dref_cout_ff = imag(y[6]) / (2 * pi * 1e6) * 1e15
print dref_rout_gohm dref_cout_ff

alter vdref acmag=0
alter vfsd acmag=1
ac dec 1 1 1meg
let y = i(vbare) - i(vfsd)
let fsd_rout_gohm = 1 / real(y[0]) / 1e9
let fsd_cout_ff = imag(y[6]) / (2 * pi * 1e6) * 1e15
print fsd_rout_gohm fsd_cout_ff
.endc
.end
