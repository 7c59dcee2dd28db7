* ipd: power-down current of the IP with its calibration logic and the 32 MHz clock running
.include $ROOT/benches/top_board.inc
.include $ROOT/build/logic/tvfc_cal.spice
.param tth=85

* KLU solver
* With the logic's cells as transistors the default sparse solver takes most of the run.
.options klu

* calibration logic behind its power switch, the synthesised netlist as transistors (make logic)
* pd is high from the start, so the operating point is the power-down state itself. The logic's
* outputs alone drive en, sel_ref and trim, and sit at its switched-off rail.
xpower pd pd_logic vdd_logic vdd_core 0 tvfc_logic_power
xlogic clk rst_n pd_logic osc en sel_ref trim4 trim3 trim2 trim1 trim0 done
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 cal_range
+ vdd_logic 0 tvfc_cal
vrst rst_src 0 {vdd_core}
rrst rst_src rst_n 1k
vpd pd_src 0 {vdd_core}
rpd pd_src pd 1k

* clock into the switched-off logic after 0.3 us, 16 edges
vclk clk_src 0 pulse(0 {vdd_core} 0.3u 1n 1n 14.625n 31.25n)
rclk clk_src clk 100

.control
tran 5n 0.8u
meas tran i_vdd avg i(vvdd) from=0.3u to=0.8u
meas tran i_core avg i(vvdd_core) from=0.3u to=0.8u
meas tran i_core_still avg i(vvdd_core) from=0.1u to=0.3u
meas tran v_logic max v(vdd_logic) from=0 to=0.8u
let i_pd_ua = -(i_vdd + i_core)*1e6
let i_pd_vdd_na = -i_vdd*1e9
let i_pd_core_na = -i_core*1e9
let i_pd_core_still_na = -i_core_still*1e9
let v_logic_mv = v_logic*1e3
print i_pd_ua i_pd_vdd_na i_pd_core_na i_pd_core_still_na v_logic_mv
.endc
