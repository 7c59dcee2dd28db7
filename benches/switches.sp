* switches: on-resistance of the thermistor and reference switches at the reference current
vvdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vlow low_src 0 0
rlow low_src sel_low 1k
vhigh high_src 0 {vdd}
rhigh high_src sel_high 1k

* thermistor switch on in one pair, reference switch on in the other, 32 uA each
vx x 0 0.65
rth_a x th_a 20.3k
rref_a x ref_a 20.3k
xpair_a th_a ref_a sel_low en vdd 0 tvfc_switch_pair
rth_b x th_b 20.3k
rref_b x ref_b 20.3k
xpair_b th_b ref_b sel_high en vdd 0 tvfc_switch_pair

.control
op
let ron_th = v(th_a)/((0.65 - v(th_a))/20.3k)
let ron_ref = v(ref_b)/((0.65 - v(ref_b))/20.3k)
let ron_ohm = ron_th
print ron_ohm
let ron_ohm = ron_ref
print ron_ohm
let ron_match_ohm = abs(ron_th - ron_ref)
let off_leak_na = (0.65 - v(ref_a))/20.3k*1e9
print ron_match_ohm off_leak_na
.endc
