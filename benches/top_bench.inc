* Whole circuit on its board, with the logic's outputs driven from the bench
* Parameters: code (trim), sel (1 selects Rref), tth (thermistor C), vsupply.

.include $ROOT/benches/top_board.inc

.param code=16 sel=1 en_at=100n
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* logic outputs at 1.2 V through 1 kOhm, en rising at en_at
ven en_src 0 pwl(0 0 {en_at} 0 {en_at+2n} {vdd_core})
ren en_src en 1k
vsel sel_src 0 {sel*vdd_core}
rsel sel_src sel_ref 1k
vt4 t4_src 0 {bit4*vdd_core}
rt4 t4_src trim4 1k
vt3 t3_src 0 {bit3*vdd_core}
rt3 t3_src trim3 1k
vt2 t2_src 0 {bit2*vdd_core}
rt2 t2_src trim2 1k
vt1 t1_src 0 {bit1*vdd_core}
rt1 t1_src trim1 1k
vt0 t0_src 0 {bit0*vdd_core}
rt0 t0_src trim0 1k
