oribrix verilog-a model against its numpy twin
* tests/test_meas_model_fit.py compiles model/oribrix.va beside a copy of this deck and runs it there
* code 41 in the low range, then in the high range; the transient wakes at 1 us and 21 us,
* and trim bit 3 falls at 5 us, while awake, so that the second wake runs at code 33

vdd VDD 0 3.3
vddl VDDL 0 1.2
ven EN 0 dc 1.2 pulse(0 1.2 1u 5n 5n 10u 20u)
vrange RANGE 0 0
vt0 T0 0 1.2
vt1 T1 0 0
vt2 T2 0 0
vt3 T3 0 dc 1.2 pwl(0 1.2 5u 1.2 5.005u 0)
vt4 T4 0 0
vt5 T5 0 1.2
vma LEG_A 0 0.3
vmb LEG_B 0 0.6
n1 VDD VDDL 0 EN RANGE T0 T1 T2 T3 T4 T5 LEG_A LEG_B oribrix_model
.model oribrix_model oribrix_va

.control
set num_threads=1
pre_osdi oribrix.osdi
dc temp -40 125 5
write model_twin_low.raw i(vma) i(vmb)
alter vrange dc=1.2
dc temp -40 125 5
write model_twin_high.raw i(vma) i(vmb)
tran 10n 25u
write model_twin_wake.raw i(vma) i(vmb)
.endc
.end
