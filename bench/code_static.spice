* trim bits held at code_x

.param code_x=32
.param bit0={floor(code_x/1) - 2*floor(code_x/2)}
.param bit1={floor(code_x/2) - 2*floor(code_x/4)}
.param bit2={floor(code_x/4) - 2*floor(code_x/8)}
.param bit3={floor(code_x/8) - 2*floor(code_x/16)}
.param bit4={floor(code_x/16) - 2*floor(code_x/32)}
.param bit5={floor(code_x/32) - 2*floor(code_x/64)}

vt0 t0_s 0 {vddl*bit0}
vt1 t1_s 0 {vddl*bit1}
vt2 t2_s 0 {vddl*bit2}
vt3 t3_s 0 {vddl*bit3}
vt4 t4_s 0 {vddl*bit4}
vt5 t5_s 0 {vddl*bit5}
