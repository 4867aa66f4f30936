oribrix_meas trim DAC code loop cases
* tests/conftest.py runs it in build/test_cases before the suite
* short: the 32 group is 1.5 LSB low, so code 32 steps down by 0.5 LSB
* flat: code 20 repeats code 19
vcode code 0 0
vdd vdd 0 3.3
bshort vdd short i = 96.8u + 0.1u*v(code) - 0.15u*u(v(code)-31.5)
bflat vdd flat i = 96.8u + 0.1u*v(code) - 0.1u*u(v(code)-19.5)
ileg_a vdd leg_a 100u
vshort short 0 0
vflat flat 0 0
vla leg_a 0 0

.control
set num_threads=1
let dac_code = vector(64)
let short_b = vector(64)
let flat_b = vector(64)
let leg_a = vector(64)
let k = 0
while k < 64
  alter vcode dc = k
  op
  let const.short_b[k] = i(vshort)
  let const.flat_b[k] = i(vflat)
  let const.leg_a[k] = i(vla)
  let k = k + 1
end

* const plot as written, with its padded scale yes
setplot const
set filetype=ascii
write meas_dnl_const.raw dac_code flat_b leg_a

setplot new
let code = const.dac_code
let i_leg_b = const.short_b
let i_leg_a = const.leg_a
setscale code
set filetype=binary
write meas_dnl.raw
.endc
.end
