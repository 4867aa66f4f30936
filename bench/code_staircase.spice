* trim bits stepping through every code, one code a step from step_start on
* their dc values hold code_x for dc analyses

.param code_x=32 step=0.2u step_start=1u
.param bit0={floor(code_x/1) - 2*floor(code_x/2)}
.param bit1={floor(code_x/2) - 2*floor(code_x/4)}
.param bit2={floor(code_x/4) - 2*floor(code_x/8)}
.param bit3={floor(code_x/8) - 2*floor(code_x/16)}
.param bit4={floor(code_x/16) - 2*floor(code_x/32)}
.param bit5={floor(code_x/32) - 2*floor(code_x/64)}

vt0 t0_s 0 dc {vddl*bit0} pulse(0 {vddl} {step_start + 1*step} 5n 5n {1*step - 5n} {2*step})
vt1 t1_s 0 dc {vddl*bit1} pulse(0 {vddl} {step_start + 2*step} 5n 5n {2*step - 5n} {4*step})
vt2 t2_s 0 dc {vddl*bit2} pulse(0 {vddl} {step_start + 4*step} 5n 5n {4*step - 5n} {8*step})
vt3 t3_s 0 dc {vddl*bit3} pulse(0 {vddl} {step_start + 8*step} 5n 5n {8*step - 5n} {16*step})
vt4 t4_s 0 dc {vddl*bit4} pulse(0 {vddl} {step_start + 16*step} 5n 5n {16*step - 5n} {32*step})
vt5 t5_s 0 dc {vddl*bit5} pulse(0 {vddl} {step_start + 32*step} 5n 5n {32*step - 5n} {64*step})
