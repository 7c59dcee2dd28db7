* lin_settle: linearizing amplifier settling after enable on the reference, and its supply current

* supplies and bias
vdd vdd 0 {vdd}
vamp vdd vdd_amp 0
ven en 0 pulse(0 {vdd} 2u 2n 2n 1 2)
ren en en_h 1k
vsel sel_drive 0 {vdd}
rsel sel_drive sel_ref_h 1k
ibamp vdd ibias 5u

* amplifier closed through the board network
vvin vin 0 0.65
rvin vin inp 100
xamp inp amp_fb amp_out ibias en_h vdd_amp 0 tvfc_opamp_lin
rf amp_out amp_fb 43.2k
rcal amp_fb x 10.78k
rtherm x th_sw 42.158k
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
save amp_out vamp#branch
tran 2n 16u
let t_en = 2u

* take the final value, then the last exit from the 1% band
meas tran v_final avg v(amp_out) from=14u to=16u
let band = 0.01*v_final
let miss = abs(v(amp_out) - v_final) - band
let t_last = 16u
meas tran t_last when miss=0 cross=last
let t_settle_us = (t_last - t_en)/1e-6

* take supply current enabled and in power-down
meas tran i_on avg vamp#branch from=14u to=16u
meas tran i_off avg vamp#branch from=1u to=1.9u
let i_amp_ua = i_on/1e-6
let i_off_ua = i_off/1e-6
print v_final
print t_settle_us
print i_amp_ua
print i_off_ua
.endc
