oribrix_meas settling cases
* tests/conftest.py runs it in build/test_cases before the suite
* enable at 1 us, each leg current follows its own RC, tau = 1k times the capacitor
.param ca=200p cb=500p
ven en 0 pulse(0 1 1u 1p 1p 1 2)
ra en ya 1k
ca ya 0 {ca}
rb en yb 1k
cb yb 0 {cb}
bla vdd la i = 10u*v(ya)
blb vdd lb i = 12u*v(yb)
vdd vdd 0 3.3
vla la 0 0
vlb lb 0 0
.save i(vla) i(vlb)

.control
set num_threads=1
tran 20n 22u 0 20n
set filetype=binary
write meas_settle_a.raw

alterparam ca=300p
alterparam cb=400p
reset
tran 20n 22u 0 20n
set filetype=ascii
write meas_settle_b.raw
.endc
.end
