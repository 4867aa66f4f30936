wake sequencer around the oribrix model
* bench/seq_model.py compiles rtl/wake_seq.sv to build/model/seq/wake_seq.vvp and runs this deck from the
* project's root, with the model at its default parameters
* wakes of 20 us from 5 us on, 5 us apart: low range at codes 32 and 57, high range at codes 32 and 57,
* and at 90 us, while awake, range and trim change to the low range at code 9, which the fifth wake applies
.include gauge.spice

* gear integration, because on the trapezoidal method the run stalled at the clock edge that
* raises READY in the third wake for some fitted wake poles (leg_tau_high of 0.1295 us, not 0.12 or 0.14 us)
.option method=gear

vdd VDD 0 3.3
vddl VDDL 0 1.2

* logic inputs at vddl levels with 5 ns edges
vclk clk 0 pulse(0 1.2 0.5u 5n 5n 0.495u 1u)
vrst rst_n 0 pwl(0 0 2u 0 2.005u 1.2)
vwake wake 0 pwl(0 0 5u 0 5.005u 1.2 25u 1.2 25.005u 0 30u 0 30.005u 1.2 50u 1.2 50.005u 0
+ 55u 0 55.005u 1.2 75u 1.2 75.005u 0 80u 0 80.005u 1.2 100u 1.2 100.005u 0 105u 0 105.005u 1.2 125u 1.2 125.005u 0)
vrange range_in 0 pwl(0 0 52u 0 52.005u 1.2 90u 1.2 90.005u 0)
* code 32, 57 from 27 us, 32 from 52 us, 57 from 77 us, 9 from 90 us
vt5 trim_in5 0 pwl(0 1.2 90u 1.2 90.005u 0)
vt4 trim_in4 0 pwl(0 0 27u 0 27.005u 1.2 52u 1.2 52.005u 0 77u 0 77.005u 1.2 90u 1.2 90.005u 0)
vt3 trim_in3 0 pwl(0 0 27u 0 27.005u 1.2 52u 1.2 52.005u 0 77u 0 77.005u 1.2)
vt2 trim_in2 0 0
vt1 trim_in1 0 0
vt0 trim_in0 0 pwl(0 0 27u 0 27.005u 1.2 52u 1.2 52.005u 0 77u 0 77.005u 1.2)

* the sequencer, one input vector and one output vector in the module's port order
ain [clk rst_n wake range_in trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [clk_d rst_d wake_d range_d ti5_d ti4_d ti3_d ti2_d ti1_d ti0_d] to_logic
* one threshold at half vddl, because a band between two would pass through x and give
* two rising edges for every clock edge
.model to_logic adc_bridge(in_low=0.6 in_high=0.6)
aseq [clk_d rst_d wake_d range_d ti5_d ti4_d ti3_d ti2_d ti1_d ti0_d]
+ [en_d range_o_d to5_d to4_d to3_d to2_d to1_d to0_d ready_d] wake_seq
.model wake_seq d_cosim simulation="ivlng" sim_args=["build/model/seq/wake_seq.vvp"]
aout [en_d range_o_d to5_d to4_d to3_d to2_d to1_d to0_d ready_d]
+ [EN RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY] to_vddl
.model to_vddl dac_bridge(out_low=0 out_high=1.2 t_rise=5n t_fall=5n)

* the model on a matched 10 kOhm gauge
n1 VDD VDDL 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 LEG_A LEG_B oribrix_model
.model oribrix_model oribrix_va
vma LEG_A gauge_a 0
vmb LEG_B gauge_b 0
xgauge gauge_a gauge_b 0 gauge r0=10k

.control
set num_threads=1
pre_osdi ../build/model/oribrix.osdi
tran 10n 127u
write build/model/seq/seq_model.raw v(wake) v(ready) i(vma) i(vmb) v(leg_a) v(leg_b)
.endc
.end
