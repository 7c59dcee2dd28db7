* model blocks: board network, linearizing amplifier, switches and thresholds
.include $header
.include $netlist
.include $root/benches/board.inc
.param sel=1 en_level=0

* supplies, enable and reference select at vdd through the shifters' impedance
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 {en_level*vdd} 100n {en_level*vdd} 102n {vdd})
ren en_src en_h 1k
vsel sel_src 0 {sel*vdd}
rsel sel_src sel_ref_h 1k
xbias en_h ib_lin ib_conv ib_mir ib_cmph ib_cmpl vdd 0 tvfc_bias

* bias outputs into diodes like the blocks' own
vprobe_conv ib_conv ib_conv_d 0
xload_conv ib_conv_d ib_conv_d 0 0 sg13_hv_nmos w=10u l=2u ng=1
vprobe_mir ib_mir ib_mir_d 0
xload_mir ib_mir_d ib_mir_d 0 0 sg13_hv_nmos w=10u l=2u ng=1
vprobe_cmph ib_cmph ib_cmph_d 0
xload_cmph ib_cmph_d ib_cmph_d 0 0 sg13_hv_nmos w=10u l=2u ng=1
vprobe_cmpl ib_cmpl ib_cmpl_d 0
xload_cmpl ib_cmpl_d ib_cmpl_d 0 0 sg13_hv_nmos w=10u l=2u ng=1

* amplifier in the board network, switches and divider as in the whole circuit
xamp vin amp_fb amp_out ib_lin en_h vdd 0 tvfc_opamp_lin
xswitch th_sw ref_sw sel_ref_h en_h vdd 0 tvfc_switch_pair
xthreshold vin vh vl vm en_h 0 tvfc_threshold
xconvin 0 amp_out 0 0 sg13_hv_nmos w=40u l=1u ng=4 m=1

.control
save amp_out vin vh vl vm x th_sw ref_sw vprobe_conv#branch vprobe_mir#branch vprobe_cmph#branch vprobe_cmpl#branch

* enable on the reference: the settling of amp_out
tran 5n 10u
meas tran v_final avg v(amp_out) from=9u to=10u
let miss = abs(v(amp_out) - v_final) - 0.01*v_final
meas tran t_last when miss=0 cross=last
let settle = (t_last - 100n)*1e6
echo "lin_settle_us = $$&settle"

* operating points: the reference, then the thermistor at each point
alterparam sel=1
alterparam en_level=1
alterparam tth=25
reset
op
let value = v(amp_out)
echo "vout_ref = $$&value"
let value = v(vin)
echo "vin_ref = $$&value"
let value = v(vh)
echo "vh_ref = $$&value"
let value = v(vl)
echo "vl_ref = $$&value"
let value = v(vm)
echo "vm_ref = $$&value"
let value = v(x)
echo "vx_ref = $$&value"
let value = v(ref_sw)
echo "vsw_ref = $$&value"
let value = i(vprobe_conv)
echo "ib_conv = $$&value"
let value = i(vprobe_mir)
echo "ib_mir = $$&value"
let value = i(vprobe_cmph)
echo "ib_cmph = $$&value"
let value = i(vprobe_cmpl)
echo "ib_cmpl = $$&value"
alterparam sel=0
foreach point $points
  alterparam tth=$$point
  reset
  op
  let value = v(amp_out)
  echo "vout_$$point = $$&value"
  let value = v(vin)
  echo "vin_$$point = $$&value"
  let value = v(x)
  echo "vx_$$point = $$&value"
  let value = v(th_sw)
  echo "vsw_$$point = $$&value"
end
.endc
.end
