* trim bits held at static codes, one code a step from 1 us on
* codes 0, 1, 2, 4, 8, 16, 32, then 31 and 63 to show that the bit weights add up
* their dc values hold code_x for dc analyses

.param code_x=0 step=1.5u
.param bit0={floor(code_x/1) - 2*floor(code_x/2)}
.param bit1={floor(code_x/2) - 2*floor(code_x/4)}
.param bit2={floor(code_x/4) - 2*floor(code_x/8)}
.param bit3={floor(code_x/8) - 2*floor(code_x/16)}
.param bit4={floor(code_x/16) - 2*floor(code_x/32)}
.param bit5={floor(code_x/32) - 2*floor(code_x/64)}
.param t1={1u + 1*step} t2={1u + 2*step} t3={1u + 3*step} t4={1u + 4*step}
.param t5={1u + 5*step} t6={1u + 6*step} t7={1u + 7*step} t8={1u + 8*step}

vt0 t0_s 0 dc {vddl*bit0} pwl(0 0 {t1} 0 {t1+5n} {vddl} {t2} {vddl} {t2+5n} 0 {t7} 0 {t7+5n} {vddl})
vt1 t1_s 0 dc {vddl*bit1} pwl(0 0 {t2} 0 {t2+5n} {vddl} {t3} {vddl} {t3+5n} 0 {t7} 0 {t7+5n} {vddl})
vt2 t2_s 0 dc {vddl*bit2} pwl(0 0 {t3} 0 {t3+5n} {vddl} {t4} {vddl} {t4+5n} 0 {t7} 0 {t7+5n} {vddl})
vt3 t3_s 0 dc {vddl*bit3} pwl(0 0 {t4} 0 {t4+5n} {vddl} {t5} {vddl} {t5+5n} 0 {t7} 0 {t7+5n} {vddl})
vt4 t4_s 0 dc {vddl*bit4} pwl(0 0 {t5} 0 {t5+5n} {vddl} {t6} {vddl} {t6+5n} 0 {t7} 0 {t7+5n} {vddl})
vt5 t5_s 0 dc {vddl*bit5} pwl(0 0 {t6} 0 {t6+5n} {vddl} {t7} {vddl} {t7+5n} 0 {t8} 0 {t8+5n} {vddl})
