* vfc: transfer ratio at -5 C and 40 C after the calibration's trim search on Rref
.include $ROOT/benches/top_bench.inc
.param tth=25 code=16 sel=1
.csparam half={vdd_core/2}
.csparam gref={1+43.2k/(10k+10.78k)}
.csparam gcold={1+43.2k/(1e4*exp(-14.6337+4791.842/268.15-115334/268.15**2-3.730535e6/268.15**3)+10.78k)}
.csparam ghot={1+43.2k/(1e4*exp(-14.6337+4791.842/313.15-115334/313.15**2-3.730535e6/313.15**3)+10.78k)}

.control
* A 1 ns step limit keeps ngspice from stopping on its time step at a comparator trip.
set settle = 6u
set tstop = 22u

* search: keep a bit while the count of 64 MHz edges over eight periods is 512 or less
* vectors of the const plot outlive each run: counts by code, then the reference count and frequencies
let cnts = vector(33)
let keep = vector(3)
set code = 0
set bit = 16
while $bit >= 1
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam code = $trial
  reset
  tran 2n $tstop 0 1n
  meas tran ta when v(osc)=$&half rise=1 td=$settle
  meas tran tb when v(osc)=$&half rise=9 td=$settle
  let count = 64e6*(tb-ta)
  echo trial code $trial count $&count
  let const.cnts[$trial] = count
  if count <= 512
    set code = $trial
  end
  let half_bit = floor($bit/2)
  set bit = "$&half_bit"
end

* count code 0 when every bit was dropped
if $code = 0
  alterparam code = 0
  reset
  tran 2n $tstop 0 1n
  meas tran ta when v(osc)=$&half rise=1 td=$settle
  meas tran tb when v(osc)=$&half rise=9 td=$settle
  let const.cnts[0] = 64e6*(tb-ta)
end

* hold the nearer of code and code + 1, both counted
let up = $code + 1
set up = "$&up"
if $up < 32
  let here = abs(const.cnts[$code] - 512)
  let there = abs(const.cnts[$up] - 512)
  if there < here
    set code = $up
  end
end
let const.keep[0] = const.cnts[$code]
let const.keep[1] = 8*64e6/const.cnts[$code]
let held_count = const.keep[0]
echo held code $code count $&held_count

* thermistor at -5 C and 40 C with the held code
alterparam code = $code
alterparam sel = 0
alterparam tth = -5
reset
tran 2n 24u 0 1n
meas tran ta when v(osc)=$&half rise=1 td=$settle
meas tran tb when v(osc)=$&half rise=9 td=$settle
let const.keep[2] = 8/(tb-ta)
alterparam tth = 40
reset
tran 2n 18u 0 1n
meas tran ta when v(osc)=$&half rise=1 td=$settle
meas tran tb when v(osc)=$&half rise=9 td=$settle
meas tran ramp_low min v(xtop.ramp) from=$settle to=18u
let f_hot = 8/(tb-ta)

let err_cold = 100*((const.keep[2]/const.keep[1])/(gcold/gref) - 1)
let err_hot = 100*((f_hot/const.keep[1])/(ghot/gref) - 1)
echo code = $code
let ref_count = const.keep[0]
print ref_count
print err_cold err_hot
let ratio_err_pct = abs(err_cold)
print ratio_err_pct
let ratio_err_pct = abs(err_hot)
print ratio_err_pct
let ramp_low_v = ramp_low
print ramp_low_v
.endc
