* mirror_dc: charge and discharge currents into a held ramp, and their match
.param vout=1.18 ramp_level=0.536 charging=1

* supplies and bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
ren en en_h 1k
ibconv vdd ibias_conv 5u
ibmir vdd ibias_mir 5u

* converter, loop closed as in the core
vin in 0 {vout}
rin in inp 1k
xconv inp vs vs gate_p gate_pc ibias_conv en_h vdd 0 tvfc_converter

* mirror with the ramp held by a source
xmir gate_p gate_pc s1 s2 ramp vm ibias_mir en_h vdd 0 tvfc_mirror
vs1 s1_drive 0 {charging*vdd}
rs1 s1_drive s1 1k
vs2 s2_drive 0 {(1-charging)*vdd}
rs2 s2_drive s2 1k
vramp ramp_drive 0 {ramp_level}
rramp ramp_drive ramp 100
vvm vm_drive 0 0.536
rvm vm_drive vm 1k

.control
save vramp#branch

* sweep Vout and ramp level, charge then discharge
foreach vout_case 1.18 2.39
  foreach ramp_case 0.43 0.536 0.64
    echo case vout $vout_case V, ramp $ramp_case V
    alterparam vout=$vout_case
    alterparam ramp_level=$ramp_case
    alterparam charging=1
    reset
    op
    let charge_ua = 1e6*i(vramp)
    set charge_value = $&charge_ua
    alterparam charging=0
    reset
    op
    let ix_chg_ua = $charge_value
    let ix_dis_ua = -1e6*i(vramp)
    let match_pct = 200*(ix_chg_ua - ix_dis_ua)/(ix_chg_ua + ix_dis_ua)
    print ix_chg_ua
    print ix_dis_ua
    print match_pct
  end
end
.endc
