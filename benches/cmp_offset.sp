* cmp_offset: DC input-referred offset of both comparators at their own common mode

.param vh=0.63375
.param vl=0.43875

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias cell, its other outputs into block-like diodes
xbias en ib_lin ib_conv ib_mir ibias_h ibias_l vdd 0 tvfc_bias
xload_lin ib_lin ib_lin 0 0 sg13_hv_nmos w=10u l=2u ng=1
xload_conv ib_conv ib_conv 0 0 sg13_hv_nmos w=10u l=2u ng=1
xload_mir ib_mir ib_mir 0 0 sg13_hv_nmos w=10u l=2u ng=1

* thresholds and ramp through the divider and C1 impedances
vvh vh_src 0 {vh}
rvh vh_src vh 10k
vvl vl_src 0 {vl}
rvl vl_src vl 10k
vramp ramp_src 0 {vh}
rramp ramp_src ramp 1k

* comparators as in the top level, each loaded by a latch input
xcmp_h ramp vh reset ibias_h en vdd 0 tvfc_comparator
xcmp_l vl ramp set ibias_l en vdd 0 tvfc_comparator
cset set 0 20f
creset reset 0 20f

.csparam half={vdd/2}
.csparam vh_nom={vh}
.csparam vl_nom={vl}

.control
* Preset each trip far out, so that a comparator that never trips inside its sweep fails the figure.
let trip_h = 1
let trip_l = -1

* coarse sweep of the ramp upward across vh, then a fine one around the trip
echo cmp_offset: upper comparator, ramp swept upward across vh
let start = $&vh_nom - 0.05
let stop = $&vh_nom + 0.05
dc vramp $&start $&stop 0.2m
meas dc trip_h when v(reset)=$&half rise=1
let start = trip_h - 0.5m
let stop = trip_h + 0.5m
dc vramp $&start $&stop 2u
meas dc trip_h when v(reset)=$&half rise=1

* the same for the lower comparator, ramp swept downward across vl
echo cmp_offset: lower comparator, ramp swept downward across vl
let start = $&vl_nom + 0.05
let stop = $&vl_nom - 0.05
dc vramp $&start $&stop -0.2m
meas dc trip_l when v(set)=$&half rise=1
let start = trip_l + 0.5m
let stop = trip_l - 0.5m
dc vramp $&start $&stop -2u
meas dc trip_l when v(set)=$&half rise=1

* threshold shifts, and the window change that they make
let offset_h_mv = (trip_h - $&vh_nom)*1e3
let offset_l_mv = (trip_l - $&vl_nom)*1e3
let window_mv = offset_h_mv - offset_l_mv
print offset_h_mv
print offset_l_mv
print window_mv
.endc
