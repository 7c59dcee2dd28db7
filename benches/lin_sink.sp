* lin_sink: linearizing amplifier's output source, network load and own sink, thermistor at 40 C
.param tth=40
.param rth={1e4*exp(-14.6337+4791.842/(tth+273.15)-115334/(tth+273.15)**2-3.730535e6/(tth+273.15)**3)}

* supplies and bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
ren en en_h 1k
vsel sel_drive 0 0
rsel sel_drive sel_ref_h 1k
xbias en_h ibias ib_conv ib_mir ib_cmph ib_cmpl vdd 0 tvfc_bias

* amplifier closed through the board network
vvin vin 0 0.65
rvin vin inp 100
xamp inp amp_fb amp_out ibias en_h vdd 0 tvfc_opamp_lin
rf amp_out amp_fb 43.2k
rcal amp_fb x 10.78k
rtherm x th_sw {rth}
rref x ref_sw 10.0k
xsw th_sw ref_sw sel_ref_h en_h vdd 0 tvfc_switch_pair

.control
op
let source_ua = @n.xamp.xm12.nsg13_hv_pmos[ids]*1e6
let sink_ua = @n.xamp.xm11.nsg13_hv_nmos[ids]*1e6
let load_ua = (v(amp_out) - v(amp_fb))/43.2k*1e6
print source_ua load_ua sink_ua
.endc
