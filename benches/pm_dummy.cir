* pm_dummy: loop gain of the mirror's dummy-node buffer, $case
* Filled in and run by tvfc.loop; the probed mirror is the schematic's with M31's gate on dummy_g.
.include $header
.include $netlist
$probed

* supplies and bias
vdd vdd 0 {vdd}
ven en_h 0 {vdd}
xbias en_h ib_lin ib_conv ib_mir ib_cmph ib_cmpl vdd 0 tvfc_bias

* the core's own instance lines (spice/tvfc_core.spice), the converter's loop closed as tvfc_top
* closes it, and the mirror's buffer probed at its input
xconverter vout vs vs gate_p gate_pc ib_conv en_h vdd 0 tvfc_converter
xmirror gate_p gate_pc s1 s2 ramp vm ib_mir en_h vdd 0 dummy_g tvfc_mirror_probed
xtrim ramp trim0_h trim1_h trim2_h trim3_h trim4_h en_h vdd 0 tvfc_trim_cap

* the thermistor's Vout, the steering held in one state, the ramp held mid-swing, the trim code
vvout vout 0 $vout
vs1 s1 0 $s1
vs2 s2 0 $s2
vramp ramp 0 $ramp
vvm vm 0 $ramp
$trim

* Middlebrook's probe: + at M31's gate, - at the dummy node that the buffer drives
vprobe dummy_g xmirror.dummy dc 0 ac 0
iprobe 0 xmirror.dummy dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
alter vprobe acmag=1
ac dec 40 10 3G
wrdata $voltage_out v(xmirror.dummy) v(dummy_g)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 3G
wrdata $current_out i(vprobe)
.endc
.end
