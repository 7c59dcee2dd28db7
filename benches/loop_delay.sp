* loop_delay: effective loop delay of comparators, latch and steering, less Rz C1, at the -5 C ramp slope
.include $ROOT/benches/top_bench.inc
.param code=16 sel=0 tth=-5

.control
tran 2n 26u
meas tran vh_v find v(xtop.vh) at=20u
meas tran vl_v find v(xtop.vl) at=20u
meas tran vm_v find v(xtop.vm) at=20u
let lo = vm_v - 0.03
let hi = vm_v + 0.03
meas tran t_lo_r when v(xtop.xcore.xtrim_top)=$&lo rise=1 td=18u
meas tran t_hi_r when v(xtop.xcore.xtrim_top)=$&hi rise=1 td=$&t_lo_r
meas tran t_hi_f when v(xtop.xcore.xtrim_top)=$&hi fall=1 td=18u
meas tran t_lo_f when v(xtop.xcore.xtrim_top)=$&lo fall=1 td=$&t_hi_f
meas tran top_max max v(xtop.xcore.xtrim_top) from=18u to=26u
meas tran top_min min v(xtop.xcore.xtrim_top) from=18u to=26u
let slope_up = 0.06/(t_hi_r - t_lo_r)
let slope_down = 0.06/(t_lo_f - t_hi_f)
let td_top = (top_max - vh_v)/slope_up*1e9
let td_bottom = (vl_v - top_min)/slope_down*1e9
let slope_v_per_us = slope_up*1e-6
print td_top td_bottom slope_v_per_us
let td_eff_ns = abs(td_top)
print td_eff_ns
let td_eff_ns = abs(td_bottom)
print td_eff_ns
.endc
