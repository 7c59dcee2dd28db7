* mirror_turn: dummy-node settling, steering spike, ramp bottom and comparator pulses at each turn
.include $ROOT/benches/top_bench.inc

* Run with --schematic, because the extracted core does not name the mirror's inner nodes probed here.

* The held codes of the f25 bench at tt, ss_cold and ff_hot (13, 4 and 25), chosen by the corner's supply.
* Pass --at code=N once the trim array moves.
.param tth=40 sel=0 code={vdd < 3.15 ? 4 : (vdd > 3.45 ? 25 : 13)}

* discharge cascode floor, from mirror_dc, and 3 sigma of comparator offset
.csparam floor_v=0.38
.csparam offset_3sigma=3m
.csparam half_vdd={vdd/2}

.control
save xtop.xcore.xmirror.dummy xtop.vm xtop.vh xtop.vl xtop.ramp xtop.xcore.xtrim.top
+ xtop.xcore.xmirror.dis xtop.s1 xtop.cmp_h xtop.cmp_l xtop.osc_h
tran 1n 12u 0 1n
echo mirror_turn: transient done

* turns: every crossing of s1 after 7 us
set first = 7u
let turns = vector(9)
let k = 1
while k <= 9
  meas tran tk when v(xtop.s1)=$&half_vdd cross=$&k td=$first
  let turns[k-1] = tk
  let k = k + 1
end
let window_start = turns[0]
let window_end = turns[8]
let half_period_ns = (turns[8] - turns[0])/8*1e9
let in_window = (time gt window_start) * (time lt window_end)

* dummy node back within 1 mV of its tracking error, which is taken over the last 25 ns before
* the next turn; the last 5 ns belong to that turn
echo mirror_turn: dummy settling
let dummy_err = v(xtop.xcore.xmirror.dummy) - v(xtop.ramp)
let settle_ns = 0
let lag_mv = 0
let k = 0
while k < 8
  let inside = (time gt turns[k]) * (time lt (turns[k+1] - 5n))
  let tail = (time gt (turns[k+1] - 25n)) * (time lt (turns[k+1] - 5n))
  let final = mean(dummy_err * tail) / mean(tail)
  let late = time * (abs(dummy_err - final) gt 1m) * inside
  let this_settle = (vecmax(late) - turns[k])*1e9
  if this_settle > settle_ns
    let settle_ns = this_settle
  end
  if abs(final)*1e3 > abs(lag_mv)
    let lag_mv = final*1e3
  end
  let k = k + 1
end
let dummy_pp_mv = (vecmax(v(xtop.xcore.xmirror.dummy) * in_window) - vecmin(v(xtop.xcore.xmirror.dummy) + 10*(1 - in_window)))*1e3
print settle_ns lag_mv half_period_ns dummy_pp_mv

* threshold taps disturbed by the turns
meas tran vh_pp pp v(xtop.vh) from=$&window_start to=$&window_end
meas tran vl_pp pp v(xtop.vl) from=$&window_start to=$&window_end
let vh_ripple_mv = vh_pp*1e3
let vl_ripple_mv = vl_pp*1e3
print vh_ripple_mv vl_ripple_mv

* spike: the drop across Rz outside its steady band of plus and minus Ix Rz
echo mirror_turn: steering spike
let drop = v(xtop.ramp) - v(xtop.xcore.xtrim.top)
let mid_a = (turns[1] + turns[2])/2
let mid_b = (turns[2] + turns[3])/2
meas tran drop_a find drop at=$&mid_a
meas tran drop_b find drop at=$&mid_b
let band_high = drop_a
let band_low = drop_b
if drop_b > drop_a
  let band_high = drop_b
  let band_low = drop_a
end
let above = vecmax((drop - band_high) * in_window)
let below = vecmax((band_low - drop) * in_window)
let spike_mv = above*1e3
if below > above
  let spike_mv = below*1e3
end
let rz_drop_mv = (band_high - band_low)/2*1e3
print spike_mv rz_drop_mv

* ramp bottom: lowest discharge drain while it carries the ramp (s1 low), less 3 sigma of offset
echo mirror_turn: ramp bottom
let discharging = (v(xtop.s1) lt half_vdd) * in_window
let dis_min = vecmin(v(xtop.xcore.xmirror.dis) + 10*(1 - discharging))
meas tran ramp_min min v(xtop.ramp) from=$&window_start to=$&window_end
meas tran vl_mean avg v(xtop.vl) from=$&window_start to=$&window_end
let ramp_below_vl_mv = (vl_mean - ramp_min)*1e3
let dis_min_mv = dis_min*1e3
let bottom_margin_mv = (dis_min - offset_3sigma - floor_v)*1e3
print ramp_below_vl_mv dis_min_mv bottom_margin_mv

* comparator pulses per oscillator period
echo mirror_turn: comparator pulses
let high_h = v(xtop.cmp_h) gt half_vdd
let high_l = v(xtop.cmp_l) gt half_vdd
let high_o = v(xtop.osc_h) gt half_vdd
let n = length(time)
let rise_h = ((high_h[1,n-1] - high_h[0,n-2]) gt 0.5) * in_window[1,n-1]
let rise_l = ((high_l[1,n-1] - high_l[0,n-2]) gt 0.5) * in_window[1,n-1]
let rise_o = ((high_o[1,n-1] - high_o[0,n-2]) gt 0.5) * in_window[1,n-1]
let pulses_h_per_period = mean(rise_h)/mean(rise_o)
let pulses_l_per_period = mean(rise_l)/mean(rise_o)
print pulses_h_per_period pulses_l_per_period
.endc
