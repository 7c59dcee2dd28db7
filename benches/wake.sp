* wake: whole circuit with the calibration logic acting, from power-down release to the thermistor at 25 C
.include $ROOT/benches/top_board.inc
.param tth=25

rhalf_top vdd_core half 100k
rhalf_bottom half 0 100k

* reset and power-down through their source impedance
* The 32 MHz clock runs inside the co-simulated logic, so that the analog solver takes no time
* point at its edges.
vrst rst_src 0 pwl(0 0 200n 0 202n {vdd_core})
rrst rst_src rst_n 1k
vpd pd_src 0 pwl(0 {vdd_core} 1u {vdd_core} 1.002u 0)
rpd pd_src pd 1k

* calibration logic in Icarus, built by make rtl
.model to_digital adc_bridge in_low={0.5*vdd_core} in_high={0.5*vdd_core}
.model to_analog dac_bridge out_low=0 out_high={vdd_core} t_rise=1n t_fall=1n
.model tvfc_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tvfc_cal_cosim.vvp"]
abridge [rst_n pd osc] [rst_n_d pd_d osc_d] to_digital
acal [rst_n_d pd_d osc_d]
+ [en_d sel_ref_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d
+ count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ cal_range_d] tvfc_cal_model
adac [en_d sel_ref_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d
+ count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ cal_range_d]
+ [en_o sel_ref_o trim4_o trim3_o trim2_o trim1_o trim0_o done
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ cal_range] to_analog

* output drivers of the logic, 1 kOhm each
ren en_o en 1k
rsel sel_ref_o sel_ref 1k
rt4 trim4_o trim4 1k
rt3 trim3_o trim3 1k
rt2 trim2_o trim2 1k
rt1 trim1_o trim1 1k
rt0 trim0_o trim0 1k

.save v(osc) v(pd) v(half) v(done) v(vdd_core) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)

* ngspice cuts trtol to 1 for any XSPICE instance, which doubles the steps through each turn
* of the ramp. The bridges and the co-simulated logic have no truncation error of their own, so
* xtrtol keeps the value of the other transistor benches, with their first fallback step limit.
.control
set xtrtol=7
tran 2n 90u 0 1.7n
meas tran t_pd_fall when v(pd)=v(half) fall=1
meas tran t_done when v(done)=v(half) rise=1
let t_from = t_done + 2u
meas tran ta when v(osc)=v(half) rise=1 td=$&t_from
meas tran tb when v(osc)=v(half) rise=9 td=$&t_from
let freq_mhz = 8/(tb - ta)/1e6
let freq_err_pct = 100*abs(freq_mhz - 1)
let cal_time_us = (t_done - t_pd_fall)*1e6
let bits = 1 / v(vdd_core)[0]
let last = length(time) - 1
let code_end = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) * bits
let count_end = (1024*v(count10) + 512*v(count9) + 256*v(count8) + 128*v(count7) + 64*v(count6)
+ + 32*v(count5) + 16*v(count4) + 8*v(count3) + 4*v(count2) + 2*v(count1) + v(count0)) * bits
let code = floor(code_end[last] + 0.5)
let ref_count = floor(count_end[last] + 0.5)
print freq_mhz freq_err_pct cal_time_us code ref_count
.endc
