* pm_lin: linearizing amplifier loop gain, phase margin and unity-gain frequency
.param rt=42.158k sel=0

* supplies and bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
ren en en_h 1k
vsel sel_drive 0 {sel*vdd}
rsel sel_drive sel_ref_h 1k
xbias en_h ibias ib_conv ib_mir ib_cmph ib_cmpl vdd 0 tvfc_bias

* amplifier with the loop broken at inn
vvin vin 0 0.65
rvin vin inp 100
xamp inp inn amp_out ibias en_h vdd 0 tvfc_opamp_lin
lbreak amp_fb inn 1G
cbreak drive inn 1
vdrive drive 0 dc 0 ac 1

* board network and pin loads
rf amp_out amp_fb 43.2k
rcal amp_fb x 10.78k
rtherm x th_sw {rt}
rref x ref_sw 10.0k
cout amp_out 0 10p
cfb amp_fb 0 5p
cx x 0 5p
cth th_sw 0 5p
cref ref_sw 0 5p
xsw th_sw ref_sw sel_ref_h en_h vdd 0 tvfc_switch_pair

* converter input gate on amp_out, channel held at vss
xconvin 0 amp_out 0 0 sg13_hv_nmos w=40u l=1u ng=4 m=1

.control
set units=degrees
save amp_fb inn amp_out

* thermistor at -5 C, then the reference
foreach sel_case 0 1
  alterparam sel=$sel_case
  reset
  ac dec 20 1 100Meg
  let loop_gain = -v(amp_fb)/v(inn)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain)

  * preset failing values, kept when a measure finds no crossing
  let ugf = 0
  let phase_at_ugf = -180
  meas ac ugf when loop_db=0 cross=1
  meas ac phase_at_ugf find loop_phase at=ugf
  let pm_deg = 180 + phase_at_ugf
  let ugf_khz = ugf/1e3
  let dc_gain_db = loop_db[0]

  echo case sel_ref_h $sel_case
  print pm_deg
  print ugf_khz
  print dc_gain_db
  destroy all
end
.endc
