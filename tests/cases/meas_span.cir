oribrix_meas bridge span cases
* tests/conftest.py runs it in build/test_cases before the suite
* gauge: k1 = +900 ppm/C, k2 = -1440 ppm/C, 2.4 % leg mismatch
* leg A rises at +540 ppm/C and leg B at +600 ppm/C, so the legs are not interchangeable
.param strain=0
.param gf=75 eps=1.2e-4 k1=900u k2=-1440u
.param g={gf*eps*strain}

vdd vdd 0 3.3
bia vdd leg_a i = 100u*(1+540u*(temper-27))
bib vdd leg_b i = 100u*(1+600u*(temper-27))

* R0 (1 + k1 dT)(1 -+ gf (1 + k2 dT) eps) written as tc1 and tc2 about 27 C
ra leg_a 0 r={10k*(1-g)} tc1={k1-g*k2/(1-g)} tc2={-g*k1*k2/(1-g)}
rb leg_b 0 r={10.24k*(1+g)} tc1={k1+g*k2/(1+g)} tc2={g*k1*k2/(1+g)}

.control
set num_threads=1
set filetype=binary
dc temp -40 125 5
tran 1u 10u
write meas_span_zero.raw dc1.all tran1.all

alterparam strain=1
reset
dc temp -40 125 5
set filetype=ascii
write meas_span_full.raw

dc temp -40 125 15
set filetype=binary
write meas_span_coarse.raw
.endc
.end
