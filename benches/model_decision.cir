* model blocks: comparators and latch, turn delay and trip offset at two ramp slopes
.include $header
.include $netlist
.param vh=$vh vl=$vl slow=$slow fast={2*slow} step=30m

* supplies and enable, bias currents from the bench
vvdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}
ven en_src 0 pwl(0 0 5n 0 6.5n {vdd})
ren en_src en 1k
ibh vdd ibias_h $ib_cmph
ibl vdd ibias_l $ib_cmpl

* thresholds from the divider's impedance
vvh vh_src 0 {vh}
rvh vh_src vh 10k
vvl vl_src 0 {vl}
rvl vl_src vl 10k

* ramp across vh and vl at the slow slope, then at the fast slope
.param t1=0.5u
.param t2={t1 + 2*step/slow}
.param t3={t2 + 50n}
.param t4={t3 + 50n}
.param t5={t4 + 100n}
.param t6={t5 + 2*step/slow}
.param t7={t6 + 50n}
.param t8={t7 + 50n}
.param t9={t8 + 100n}
.param t10={t9 + 2*step/fast}
.param t11={t10 + 50n}
.param t12={t11 + 50n}
.param t13={t12 + 100n}
.param t14={t13 + 2*step/fast}
.param tend={t14 + 50n}
vramp ramp_src 0 pwl(0 {vl-step} 0.4u {vl-step} 0.42u {vh-step} {t1} {vh-step} {t2} {vh+step} {t3} {vh+step} {t4} {vl+step} {t5} {vl+step}
+ {t6} {vl-step} {t7} {vl-step} {t8} {vh-step} {t9} {vh-step} {t10} {vh+step} {t11} {vh+step} {t12} {vl+step}
+ {t13} {vl+step} {t14} {vl-step}) ac 1
rramp ramp_src ramp 1k

* comparators and latch, s1 and s2 loaded by the mirror's switch gates
xcmp_h ramp vh reset ibias_h en vdd 0 tvfc_comparator
xcmp_l vl ramp set ibias_l en vdd 0 tvfc_comparator
xlatch set reset en s1 s2 osc vdd 0 tvfc_latch
cs1 s1 0 30f
cs2 s2 0 30f
xdown osc fout vdd_core 0 tvfc_level_down
cfout fout 0 5f

.save v(ramp) v(s1) vramp#branch
.tran 0.5n {tend}
.csparam half={vdd/2}
.csparam vh={vh}
.csparam vl={vl}
.csparam t1={t1}
.csparam t3={t3}
.csparam t8={t8}
.csparam t11={t11}
.csparam fast={fast}
.csparam slow={slow}

.control
* the comparators' input capacitance on the ramp, from its impedance at 1 MHz
ac lin 1 1meg 1meg
let value = -1/(2*pi*1e6*imag(-1/i(vramp)))
echo "c_comparators = $$&value"
run

* from the threshold crossing to s1 at mid-supply, each turn searched from the start of its own ramp
meas tran top_slow trig v(ramp) val=$$&vh td=$$&t1 rise=1 targ v(s1) val=$$&half td=$$&t1 fall=1
meas tran bottom_slow trig v(ramp) val=$$&vl td=$$&t3 fall=1 targ v(s1) val=$$&half td=$$&t3 rise=1
meas tran top_fast trig v(ramp) val=$$&vh td=$$&t8 rise=1 targ v(s1) val=$$&half td=$$&t8 fall=1
meas tran bottom_fast trig v(ramp) val=$$&vl td=$$&t11 fall=1 targ v(s1) val=$$&half td=$$&t11 rise=1

* part a fixed delay from a trip offset, which scales with 1/slope
let value = (fast*top_fast - slow*top_slow)/(fast - slow)
echo "td_top = $$&value"
let value = (fast*bottom_fast - slow*bottom_slow)/(fast - slow)
echo "td_bottom = $$&value"
let value = (top_slow - top_fast)*slow*fast/(fast - slow)
echo "os_top = $$&value"
let value = (bottom_slow - bottom_fast)*slow*fast/(fast - slow)
echo "os_bottom = $$&value"
.endc
.end
