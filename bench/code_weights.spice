* trim bits held at static codes, one code a step from 1 us on
* codes 0, 32, 48, 56, 60, 62 and 63 turn one bit on at a time from the top, so that each step
* is one bit's weight and each bit switches once; codes 31 and 15 then show whether the weights
* add up with the upper bits off
* their dc values hold code_x for dc analyses

.param code_x=0 step=4u
.param bit0={floor(code_x/1) - 2*floor(code_x/2)}
.param bit1={floor(code_x/2) - 2*floor(code_x/4)}
.param bit2={floor(code_x/4) - 2*floor(code_x/8)}
.param bit3={floor(code_x/8) - 2*floor(code_x/16)}
.param bit4={floor(code_x/16) - 2*floor(code_x/32)}
.param bit5={floor(code_x/32) - 2*floor(code_x/64)}
.param t1={1u + 1*step} t2={1u + 2*step} t3={1u + 3*step} t4={1u + 4*step}
.param t5={1u + 5*step} t6={1u + 6*step} t7={1u + 7*step} t8={1u + 8*step}

vt5 t5_s 0 dc {vddl*bit5} pwl(0 0 {t1} 0 {t1+5n} {vddl} {t7} {vddl} {t7+5n} 0)
vt4 t4_s 0 dc {vddl*bit4} pwl(0 0 {t2} 0 {t2+5n} {vddl} {t8} {vddl} {t8+5n} 0)
vt3 t3_s 0 dc {vddl*bit3} pwl(0 0 {t3} 0 {t3+5n} {vddl})
vt2 t2_s 0 dc {vddl*bit2} pwl(0 0 {t4} 0 {t4+5n} {vddl})
vt1 t1_s 0 dc {vddl*bit1} pwl(0 0 {t5} 0 {t5+5n} {vddl})
vt0 t0_s 0 dc {vddl*bit0} pwl(0 0 {t6} 0 {t6+5n} {vddl})
