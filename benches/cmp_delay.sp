* cmp_delay: raw delay of the comparators and latch from a ramp crossing to s1, at both ramp slopes

.param slow=0.24e6
.param fast=0.48e6
.param vh=0.63375
.param vl=0.43875
.param step=30m

* supplies, with separate probes for comparator H and the latch
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}
vprobe_cmp vdd vdd_cmp 0
vprobe_latch vdd vdd_latch 0

* bias cell, its other outputs into block-like diodes
xbias en ib_lin ib_conv ib_mir ibias_h ibias_l vdd 0 tvfc_bias
xload_lin ib_lin ib_lin 0 0 sg13_hv_nmos w=10u l=2u ng=1
xload_conv ib_conv ib_conv 0 0 sg13_hv_nmos w=10u l=2u ng=1
xload_mir ib_mir ib_mir 0 0 sg13_hv_nmos w=10u l=2u ng=1

* enable through the driver impedance
ven en_src 0 pwl(0 0 5n 0 6.5n {vdd})
ren en_src en 1k

* thresholds from the divider impedance
vvh vh_src 0 {vh}
rvh vh_src vh 10k
vvl vl_src 0 {vl}
rvl vl_src vl 10k

* ramp from below vl, as after power-down, then across vh and vl at the slow slope and at the fast slope
.param t0=3.4u
.param t1=3.5u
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
vramp ramp_src 0 pwl(0 {vl-step} {t0} {vl-step} {t0 + 20n} {vh-step} {t1} {vh-step} {t2} {vh+step} {t3} {vh+step} {t4} {vl+step} {t5} {vl+step}
+ {t6} {vl-step} {t7} {vl-step} {t8} {vh-step} {t9} {vh-step} {t10} {vh+step} {t11} {vh+step} {t12} {vl+step}
+ {t13} {vl+step} {t14} {vl-step})
rramp ramp_src ramp 1k

* decision circuit
xcmp_h ramp vh reset ibias_h en vdd_cmp 0 tvfc_comparator
xcmp_l vl ramp set ibias_l en vdd 0 tvfc_comparator
xlatch set reset en s1 s2 osc vdd_latch 0 tvfc_latch
cs1 s1 0 30f
cs2 s2 0 30f
xdown osc fout vdd_core 0 tvfc_level_down
cfout fout 0 5f

.save v(ramp) v(s1) v(s2) v(set) v(reset) i(vprobe_cmp) i(vprobe_latch)
.tran 0.1n {tend}

* bench values for the control block
.csparam half={vdd/2}
.csparam vh={vh}
.csparam vl={vl}
.csparam fast={fast}
.csparam t1={t1}
.csparam tq={t1 - 20n}
.csparam t3={t3}
.csparam t8={t8}
.csparam t11={t11}

.control
run

* delays from the threshold crossing to s1 at mid-supply, each turn searched from the start of its own ramp
meas tran vh_slow trig v(ramp) val=$&vh td=$&t1 rise=1 targ v(s1) val=$&half td=$&t1 fall=1
meas tran vl_slow trig v(ramp) val=$&vl td=$&t3 fall=1 targ v(s1) val=$&half td=$&t3 rise=1
meas tran vh_fast trig v(ramp) val=$&vh td=$&t8 rise=1 targ v(s1) val=$&half td=$&t8 fall=1
meas tran vl_fast trig v(ramp) val=$&vl td=$&t11 fall=1 targ v(s1) val=$&half td=$&t11 rise=1

* comparator alone, to its output at mid-supply
meas tran ch_slow trig v(ramp) val=$&vh td=$&t1 rise=1 targ v(reset) val=$&half td=$&t1 rise=1
meas tran cl_slow trig v(ramp) val=$&vl td=$&t3 fall=1 targ v(set) val=$&half td=$&t3 rise=1
meas tran ch_fast trig v(ramp) val=$&vh td=$&t8 rise=1 targ v(reset) val=$&half td=$&t8 rise=1
meas tran cl_fast trig v(ramp) val=$&vl td=$&t11 fall=1 targ v(set) val=$&half td=$&t11 rise=1

* s1 and s2 crossing level at each turn
let split = v(s1) - v(s2)
meas tran cross_vh_slow find v(s1) when split=0 td=$&t1 cross=1
meas tran cross_vl_slow find v(s1) when split=0 td=$&t1 cross=2

* idle currents with the ramp parked between the thresholds
meas tran icmp avg i(vprobe_cmp) from=$&tq to=$&t1
meas tran ilatch avg i(vprobe_latch) from=$&tq to=$&t1

* report each turn under one name, then per edge
let td = vh_slow*1e9
echo "td_ns = $&td"
let td = vl_slow*1e9
echo "td_ns = $&td"
let td = vh_fast*1e9
echo "td_ns = $&td"
let td = vl_fast*1e9
echo "td_ns = $&td"
let td = vh_slow*1e9
echo "td_rise_slow_ns = $&td"
let td = vl_slow*1e9
echo "td_fall_slow_ns = $&td"
let td = vh_fast*1e9
echo "td_rise_fast_ns = $&td"
let td = vl_fast*1e9
echo "td_fall_fast_ns = $&td"

let td = ch_slow*1e9
echo "tc_rise_slow_ns = $&td"
let td = cl_slow*1e9
echo "tc_fall_slow_ns = $&td"
let td = ch_fast*1e9
echo "tc_rise_fast_ns = $&td"
let td = cl_fast*1e9
echo "tc_fall_fast_ns = $&td"

* split off the threshold shift, which scales with 1/slope
let td = (2*vh_fast - vh_slow)*1e9
echo "td_fixed_rise_ns = $&td"
let td = (2*vl_fast - vl_slow)*1e9
echo "td_fixed_fall_ns = $&td"
let shift = (vh_slow - vh_fast)*fast*1e6
echo "shift_rise_uv = $&shift"
let shift = (vl_slow - vl_fast)*fast*1e6
echo "shift_fall_uv = $&shift"

echo "cross_rise_v = $&cross_vh_slow"
echo "cross_fall_v = $&cross_vl_slow"
let current = icmp*1e6
echo "icmp_ua = $&current"
let current = ilatch*1e6
echo "ilatch_ua = $&current"
.endc
