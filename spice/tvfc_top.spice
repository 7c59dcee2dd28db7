* DurableThermVFC top level

.include tvfc_wire_loads.spice
.include tvfc_core.spice

.subckt tvfc_top vin amp_out amp_fb th_sw ref_sw en sel_ref trim4 trim3 trim2 trim1 trim0 osc vdd vdd_core vss

* level shifters from the logic
xup_en en en_h vdd vdd_core vss tvfc_level_up
xup_sel sel_ref sel_ref_h vdd vdd_core vss tvfc_level_up
xup_t0 trim0 trim0_h vdd vdd_core vss tvfc_level_up
xup_t1 trim1 trim1_h vdd vdd_core vss tvfc_level_up
xup_t2 trim2 trim2_h vdd vdd_core vss tvfc_level_up
xup_t3 trim3 trim3_h vdd vdd_core vss tvfc_level_up
xup_t4 trim4 trim4_h vdd vdd_core vss tvfc_level_up

* bias
xbias en_h ib_lin ib_conv ib_mir ib_cmph ib_cmpl vdd vss tvfc_bias

* linearizing amplifier and board switches
xamp vin amp_fb amp_out ib_lin en_h vdd vss tvfc_opamp_lin
xswitch th_sw ref_sw sel_ref_h en_h vdd vss tvfc_switch_pair

* thresholds
xthreshold vin vh vl vm en_h vss tvfc_threshold

* converter, mirror and C1
xcore amp_out vs vs ramp s1 s2 vm trim0_h trim1_h trim2_h trim3_h trim4_h ib_conv ib_mir en_h vdd vss tvfc_core

* decision
xcmp_h ramp vh cmp_h ib_cmph en_h vdd vss tvfc_comparator
xcmp_l vl ramp cmp_l ib_cmpl en_h vdd vss tvfc_comparator
xlatch cmp_l cmp_h en_h s1 s2 osc_h vdd vss tvfc_latch
xdown osc_h osc vdd_core vss tvfc_level_down

* wire loads
* ramp, s1 and s2 carry their routes between the core and the decision cells; the core's own
* wiring comes from its extraction.
cw_ramp ramp vss {cw_ramp}
cw_s1 s1 vss {cw_signal}
cw_s2 s2 vss {cw_signal}
cw_vs vs vss {cw_local}
cw_vh vh vss {cw_signal}
cw_vl vl vss {cw_signal}
cw_vm vm vss {cw_signal}
cw_cmp_h cmp_h vss {cw_signal}
cw_cmp_l cmp_l vss {cw_signal}
cw_osc_h osc_h vss {cw_signal}
cw_ib_lin ib_lin vss {cw_bias}
cw_ib_conv ib_conv vss {cw_bias}
cw_ib_mir ib_mir vss {cw_bias}
cw_ib_cmph ib_cmph vss {cw_bias}
cw_ib_cmpl ib_cmpl vss {cw_bias}
cw_en_h en_h vss {cw_pin}
cw_sel_ref_h sel_ref_h vss {cw_signal}
cw_trim0_h trim0_h vss {cw_signal}
cw_trim1_h trim1_h vss {cw_signal}
cw_trim2_h trim2_h vss {cw_signal}
cw_trim3_h trim3_h vss {cw_signal}
cw_trim4_h trim4_h vss {cw_signal}
.ends tvfc_top
