* pm_conv: converter loop gain, phase margin and unity-gain frequency
.param vout=1.18

* supplies and bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
ren en en_h 1k
xbias en_h ib_lin ibias_conv ibias_mir ib_cmph ib_cmpl vdd 0 tvfc_bias

* converter with the loop broken at inn
vin in 0 {vout}
rin in inp 1k
xconv inp inn vs gate_p gate_pc ibias_conv en_h vdd 0 tvfc_converter
lbreak vs inn 1G
cbreak drive inn 1
vdrive drive 0 dc 0 ac 1

* mirror load, discharging with the ramp on C1
xmir gate_p gate_pc s1 s2 ramp vm ibias_mir en_h vdd 0 tvfc_mirror
vs1 s1_drive 0 0
rs1 s1_drive s1 1k
vs2 s2_drive 0 {vdd}
rs2 s2_drive s2 1k
xc1 ramp 0 cap_cmim w=91.3u l=91.3u m=1
vvm vm_drive 0 0.536
rvm vm_drive vm 1k

.control
set units=degrees
save vs inn

* run each thermistor end
foreach vout_case 1.18 2.39
  alterparam vout=$vout_case
  reset
  ac dec 40 1k 1G
  let loop_gain = -v(vs)/v(inn)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain)
  meas ac ugf when loop_db=0 cross=1
  meas ac phase_at_ugf find loop_phase at=ugf
  let pm_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf/1e6
  echo thermistor case, vout $vout_case V
  print pm_deg
  print ugf_mhz
  destroy all
end
.endc
