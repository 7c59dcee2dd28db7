* pm_conv_core: converter loop gain on the drawn core, loop broken between its vs and inn pins
.param vout=1.18

* supplies, and the bias cell as its schematic
.include $ROOT/build/netlists/tvfc_bias.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
ren en en_h 1k
xbias en_h ib_lin ib_conv ib_mir ib_cmph ib_cmpl vdd 0 tvfc_bias

* core with the loop broken at its own pins, mirror discharging into C1 at code 16
vin in 0 {vout}
rin in vout 1k
xcore vout inn vs ramp s1 s2 vm trim0_h trim1_h trim2_h trim3_h trim4_h ib_conv ib_mir en_h vdd 0 tvfc_core
lbreak vs inn 1G
cbreak drive inn 1
vdrive drive 0 dc 0 ac 1
vs1 s1_drive 0 0
rs1 s1_drive s1 1k
vs2 s2_drive 0 {vdd}
rs2 s2_drive s2 1k
vvm vm_drive 0 0.536
rvm vm_drive vm 1k
vlow low 0 0
rt0 low trim0_h 1k
rt1 low trim1_h 1k
rt2 low trim2_h 1k
rt3 low trim3_h 1k
rt4 en trim4_h 1k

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
