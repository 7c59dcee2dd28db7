* DurableThermVFC core: converter, mirror and timing capacitor

* The converter's feedback input is joined to its Rs node here, so that a bench
* can break the loop at the cell's own ports.
.subckt tvfc_core vout ramp s1 s2 vm trim0_h trim1_h trim2_h trim3_h trim4_h ib_conv ib_mir en_h vdd vss
xconverter vout vs vs gate_p gate_pc ib_conv en_h vdd vss tvfc_converter
xmirror gate_p gate_pc s1 s2 ramp vm ib_mir en_h vdd vss tvfc_mirror
xtrim ramp trim0_h trim1_h trim2_h trim3_h trim4_h en_h vdd vss tvfc_trim_cap

* wire loads
cw_vs vs vss {cw_local}
cw_gate_p gate_p vss {cw_gate}
cw_gate_pc gate_pc vss {cw_gate}
cw_ramp ramp vss {cw_ramp}
cw_s1 s1 vss {cw_signal}
cw_s2 s2 vss {cw_signal}
.ends tvfc_core
