* bias: start-up after enable and after a supply ramp, output and supply currents

* enable edge with a steady supply
vdd_a vdd_a_src 0 {vdd}
rdd_a vdd_a_src vdd_a 1
ven_a en_a_src 0 pulse(0 {vdd} 2u 2n 2n 1 2)
ren_a en_a_src en_a 1k
xbias_a en_a a1 a2 a3 a4 a5 vdd_a 0 tvfc_bias

* supply ramp, en_h following it
vdd_r vdd_r_src 0 pwl(0 0 2u 0 12u {vdd})
rdd_r vdd_r_src vdd_r 1
ven_r en_r_src 0 pwl(0 0 2u 0 12u {vdd})
ren_r en_r_src en_r 1k
xbias_r en_r r1 r2 r3 r4 r5 vdd_r 0 tvfc_bias

* block bias diodes, each with an ammeter at its source
xla1 a1 a1 sa1 0 sg13_hv_nmos w=10u l=2u ng=1
xla2 a2 a2 sa2 0 sg13_hv_nmos w=10u l=2u ng=1
xla3 a3 a3 sa3 0 sg13_hv_nmos w=10u l=2u ng=1
xla4 a4 a4 sa4 0 sg13_hv_nmos w=10u l=2u ng=1
xla5 a5 a5 sa5 0 sg13_hv_nmos w=10u l=2u ng=1
vsa1 sa1 0 0
vsa2 sa2 0 0
vsa3 sa3 0 0
vsa4 sa4 0 0
vsa5 sa5 0 0
xlr1 r1 r1 sr1 0 sg13_hv_nmos w=10u l=2u ng=1
xlr2 r2 r2 0 0 sg13_hv_nmos w=10u l=2u ng=1
xlr3 r3 r3 0 0 sg13_hv_nmos w=10u l=2u ng=1
xlr4 r4 r4 0 0 sg13_hv_nmos w=10u l=2u ng=1
xlr5 r5 r5 0 0 sg13_hv_nmos w=10u l=2u ng=1
vsr1 sr1 0 0

.csparam t_in_range={2u + 10u*min(3.0, vdd)/vdd}

.control
save i(vdd_a) i(vdd_r) i(vsa1) i(vsa2) i(vsa3) i(vsa4) i(vsa5) i(vsr1)
echo bias: transient, enable edge at 2 us, supply ramp from 2 to 12 us
tran 5n 25u

* final and power-down currents
meas tran ia1 avg i(vsa1) from=24u to=25u
meas tran ia2 avg i(vsa2) from=24u to=25u
meas tran ia3 avg i(vsa3) from=24u to=25u
meas tran ia4 avg i(vsa4) from=24u to=25u
meas tran ia5 avg i(vsa5) from=24u to=25u
meas tran ir1 avg i(vsr1) from=24u to=25u
meas tran isup avg i(vdd_a) from=24u to=25u
meas tran ioff avg i(vdd_a) from=1.5u to=1.9u

* 90% of the enable case's current, preset far out so that a missed crossing fails the limit
* The ramp case is timed from the moment the supply passes 3.0 V, the bottom of its range, so a copy
* that settles at a low current never crosses and fails.
let target = 0.9*ia1
let t90_a = 1
let t90_r = 1
meas tran t90_a when i(vsa1)=$&target rise=last
meas tran t90_r when i(vsr1)=$&target rise=last

* An enable case that settles below 1 uA did not start, whatever its crossings; every corner gives
* 3.9 uA or more.
if ia1 < 1u
  echo bias: the enable case settled at a current below 1 uA
  let t90_a = 1
  let t90_r = 1
end

echo enable edge
let t_start_us = (t90_a - 2u)*1e6
print t_start_us
echo supply ramp, from 3.0 V
let t_ramp_us = (t90_r - t_in_range)*1e6
print t_ramp_us
let t_start_us = abs(t_ramp_us)*(t_ramp_us gt 0)
print t_start_us
let ramp_final_pct = 100*ir1/ia1
print ramp_final_pct

echo outputs ib_lin ib_conv ib_mir ib_cmph ib_cmpl
let ibias_ua = ia1*1e6
print ibias_ua
let ibias_ua = ia2*1e6
print ibias_ua
let ibias_ua = ia3*1e6
print ibias_ua
let ibias_ua = ia4*1e6
print ibias_ua
let ibias_ua = ia5*1e6
print ibias_ua
let ibias_total_ua = -isup*1e6
print ibias_total_ua
let ipd_na = -ioff*1e9
print ipd_na
.endc
