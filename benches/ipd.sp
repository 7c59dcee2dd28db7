* ipd: power-down current of the IP with the 32 MHz clock running into the clock gate
.include $ROOT/benches/top_bench.inc
.param en_at=1 code=16 sel=1 tth=85

* the logic's clock gate, held shut in power-down, its output loaded by the clock pins
* The clock runs for the last 3 us alone, about a hundred edges into the gate.
vclk clk_src 0 pulse(0 {vdd_core} 7u 1n 1n 14.625n 31.25n)
rclk clk_src clk 100
vgate gate_src 0 0
rgate gate_src gate 1k
xgate gclk clk gate vdd_core 0 sg13g2_lgcp_1
cgclk gclk 0 20f

.control
tran 5n 10u
meas tran i_vdd avg i(vvdd) from=8u to=10u
meas tran i_core avg i(vvdd_core) from=8u to=10u
meas tran i_vdd_early avg i(vvdd) from=4u to=6u
let i_pd_ua = -(i_vdd + i_core)*1e6
let i_pd_vdd_na = -i_vdd*1e9
let i_pd_core_na = -i_core*1e9
let i_pd_vdd_early_na = -i_vdd_early*1e9
print i_pd_ua i_pd_vdd_na i_pd_core_na i_pd_vdd_early_na
.endc
