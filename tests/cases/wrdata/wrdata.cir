* wrdata layouts for the waveform reader tests
* Running `ngspice -b wrdata.cir` here writes pairs.txt and named.txt, which are committed.
* Known answers: 330 uA from vdd, 100 uA from vdd_core, osc at 1 MHz.
vvdd vdd 0 3.3
rvdd vdd 0 10k
vvdd_core vdd_core 0 1.2
rcore vdd_core 0 12k
vosc osc 0 pulse(0 1.2 0.1u 2n 2n 0.498u 1u)

.control
tran 50n 3u
wrdata pairs.txt v(osc) i(vvdd) i(vvdd_core)
set wr_singlescale
set wr_vecnames
wrdata named.txt v(osc) i(vvdd) i(vvdd_core)
.endc
.end
