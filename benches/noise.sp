* noise: comparator-input noise at both crossings and ramp current noise, as period jitter and count error
.options sparse
.param vt=0.630 vout=2.001 charging=1

* supplies, bias and reference input
vdd vdd 0 {vdd}
ven en 0 {vdd}
ren en en_h 1k
xbias en_h ib_lin ib_conv ib_mir ib_cmph ib_cmpl vdd 0 tvfc_bias
vvin vin_src 0 0.65
rvin vin_src vin 100
cvin vin 0 1n
xthreshold vin vh vl vm en_h 0 tvfc_threshold

* converter at Vout of the reference, mirror charging or discharging
vvout vout_src 0 {vout}
rvout vout_src vout 1k
xconverter vout vs vs gate_p gate_pc ib_conv en_h vdd 0 tvfc_converter
vs1 s1_src 0 {charging*vdd}
rs1 s1_src s1 1k
vs2 s2_src 0 {(1-charging)*vdd}
rs2 s2_src s2 1k
xmirror gate_p gate_pc s1 s2 mirror_out vm ib_mir en_h vdd 0 tvfc_mirror
vmeas mirror_out ramp 0
hsense isense 0 vmeas 1Meg

* ramp node: Rz of tvfc_trim_cap into the C1 node, which C1 holds still at these frequencies
xrz ramp top 0 rppd w=2u l=5.8u m=1 b=0
vtop top 0 {vt} ac 1
cw_ramp ramp 0 60f
cw_vh vh 0 20f
cw_vl vl 0 20f

* both comparators, as in tvfc_top
xcmp_h ramp vh cmp_h ib_cmph en_h vdd 0 tvfc_comparator
xcmp_l vl ramp cmp_l ib_cmpl en_h vdd 0 tvfc_comparator

* resistor check: one divider unit alone, fed by a noiseless 1 uA
ichk 0 nchk_i 1u
vchk nchk_i nchk 0 ac 1
xrchk nchk 0 0 rppd w=1u l=20u m=1 b=0

.control
echo noise: corner temperature $temp C
* results kept in the const plot across analyses
let kt4 = 4*1.380649e-23*(273.15 + $temp)
let r_chk = vector(1)
let ix = vector(1)
let gain = vector(1)
let vn_top = vector(1)
let vn_bottom = vector(1)
let vn_inputs = vector(1)

* rppd makes 4kTR in .noise
op
let const.r_chk[0] = v(nchk)/1u
let const.ix[0] = i(vmeas)
noise v(nchk) vchk dec 10 1k 100k
setplot previous
let rppd_ratio = onoise_spectrum[0]/sqrt(const.kt4*const.r_chk)
let r_chk_kohm = const.r_chk/1k
let ix_ua = const.ix*1e6
print r_chk_kohm rppd_ratio ix_ua

* top crossing: mirror charging, ramp at VH, cmp_h's second stage referred to the ramp
* The total runs to 10 GHz over the second stage's own poles, so it bounds the noise that
* the comparator's slower later stages let through.
echo noise: top crossing
reset
ac dec 10 1k 10k
let const.gain[0] = abs(v(xcmp_h.b1, xcmp_h.b2)[0])
noise v(xcmp_h.b1, xcmp_h.b2) vtop dec 20 1k 10G
let const.vn_top[0] = onoise_total/const.gain
let vn_top_uv = const.vn_top*1e6
print vn_top_uv

* the same crossing without the comparator's own noise: divider, Rz and mirror at its inputs, up to
* 250 MHz, where cmp_h's second stage falls 3 dB
noise v(ramp, vh) vtop dec 20 1k 250Meg
let const.vn_inputs[0] = onoise_total
let vn_inputs_uv = onoise_total*1e6
print vn_inputs_uv

* bottom crossing: mirror discharging, ramp at VL, cmp_l
echo noise: bottom crossing
alterparam vt=0.4435
alterparam charging=0
reset
ac dec 10 1k 10k
let const.gain[0] = abs(v(xcmp_l.b1, xcmp_l.b2)[0])
noise v(xcmp_l.b1, xcmp_l.b2) vtop dec 20 1k 10G
let const.vn_bottom[0] = onoise_total/const.gain
let vn_bottom_uv = const.vn_bottom*1e6
print vn_bottom_uv

* ramp current noise integrated on C1 over a half period of the reference (0.5 us)
echo noise: ramp current
alterparam vt=0.536
alterparam charging=1
reset
noise v(isense) vtop dec 20 10 100Meg
setplot previous
let f = frequency
let n = length(f)
let thalf = 0.5u
let y = (onoise_spectrum/1Meg)^2*(sin(pi*f*thalf)/(pi*f))^2
let df = f[1,n-1] - f[0,n-2]
let q2 = mean((y[1,n-1] + y[0,n-2])/2*df)*(n-1)
let slope = 0.195/thalf
let c1_pf = const.ix/slope*1e12
let vn_current = sqrt(q2)/(const.ix/slope)
let vn_current_uv = vn_current*1e6
let in_white_fa = onoise_spectrum[n-1]/1Meg*1e15
print c1_pf in_white_fa vn_current_uv

* jitter: a threshold error moves a turn twice (the ramp overshoots and comes back), the current once
let top_ps = sqrt((2*const.vn_top)^2 + vn_current^2)/slope*1e12
let bottom_ps = sqrt((2*const.vn_bottom)^2 + vn_current^2)/slope*1e12
let period_jitter_ps = sqrt(top_ps^2 + bottom_ps^2)
let count_error_rms = sqrt(8)*period_jitter_ps*1e-12*64e6
print top_ps bottom_ps period_jitter_ps count_error_rms

* the same without the comparators' own noise
let inputs_jitter_ps = sqrt(2)*sqrt((2*const.vn_inputs)^2 + vn_current^2)/slope*1e12
let inputs_count_error_rms = sqrt(8)*inputs_jitter_ps*1e-12*64e6
print inputs_jitter_ps inputs_count_error_rms
.endc
