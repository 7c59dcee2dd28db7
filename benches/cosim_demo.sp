* cosim_demo: tvfc_cal in d_cosim from power-down release to done

* Supply, mid-rail reference and digital bridges
vcore vdd_core 0 {vdd_core}
rhalf_top vdd_core half 100k
rhalf_bottom half 0 100k
.model to_digital adc_bridge in_low={0.5*vdd_core} in_high={0.5*vdd_core}
.model to_analog dac_bridge out_low=0 out_high={vdd_core} t_rise=1n t_fall=1n

* Reset and power-down through their source impedance
* The 32 MHz clock runs inside the co-simulated logic.
vrst rst_source 0 pwl(0 {vdd_core} 100n {vdd_core} 102n 0 500n 0 502n {vdd_core})
rrst rst_source rst_n 1k
vpd pd_source 0 pwl(0 {vdd_core} 1u {vdd_core} 1.002u 0)
rpd pd_source pd 1k

* Stand-in oscillator at 1.00 MHz
vosc osc_source 0 pulse(0 {vdd_core} 300n 1n 1n 499n 1u)
rosc osc_source osc 1k

* Calibration logic in Icarus, built by make rtl
* Keep $ROOT free of capitals, because ngspice lowers the case of the sim_args path.
* A .vvp that cannot be opened is reported but does not stop the run, so check the log.
abridge [rst_n pd osc] [rst_n_d pd_d osc_d] to_digital
acal [rst_n_d pd_d osc_d]
+ [en_d sel_ref_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d
+ count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ cal_range_d] tvfc_cal_model
.model tvfc_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tvfc_cal_cosim.vvp"]
adac [en_d sel_ref_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d
+ count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ cal_range_d]
+ [en sel_ref trim4 trim3 trim2 trim1 trim0 done
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ cal_range] to_analog

.save v(vdd_core) v(half) v(pd) v(en) v(sel_ref) v(done) v(cal_range) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)

.control
tran 5n 100u

* Time the sequence
meas tran t_pd_fall when v(pd)=v(half) fall=1
meas tran t_en_rise when v(en)=v(half) rise=1
meas tran t_trial2 when v(trim3)=v(half) rise=1
meas tran t_trial3 when v(trim2)=v(half) rise=1
meas tran t_trial4 when v(trim1)=v(half) rise=1
meas tran t_trial5 when v(trim0)=v(half) rise=1
meas tran t_sel_ref_fall when v(sel_ref)=v(half) fall=1
meas tran t_done_rise when v(done)=v(half) rise=1

* Read the held code and count at the end
let bits = 1 / v(vdd_core)[0]
let code_end = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) * bits
let count_end = (1024*v(count10) + 512*v(count9) + 256*v(count8) + 128*v(count7) + 64*v(count6)
+ + 32*v(count5) + 16*v(count4) + 8*v(count3) + 4*v(count2) + 2*v(count1) + v(count0)) * bits
let last = length(time) - 1
let trim_code = code_end[last]
let ref_count = count_end[last]
let range_flag = v(cal_range)[last] * bits
let en_delay = t_en_rise - t_pd_fall
let cal_time = t_done_rise - t_pd_fall
let done_delay = t_done_rise - t_sel_ref_fall
echo "en_delay = $&en_delay"
echo "trial2_start = $&t_trial2"
echo "trial3_start = $&t_trial3"
echo "trial4_start = $&t_trial4"
echo "trial5_start = $&t_trial5"
echo "done_delay = $&done_delay"
echo "cal_time = $&cal_time"
echo "trim_code = $&trim_code"
echo "ref_count = $&ref_count"
echo "cal_range = $&range_flag"
.endc
