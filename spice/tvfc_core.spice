* DurableThermVFC core: converter, mirror and timing capacitor

* The converter's feedback input (inn) and its Rs node (vs) are separate ports,
* joined in tvfc_top, so that a bench can break the loop at the core's own pins.
.subckt tvfc_core vout inn vs ramp s1 s2 vm trim0_h trim1_h trim2_h trim3_h trim4_h ib_conv ib_mir en_h vdd vss
xconverter vout inn vs gate_p gate_pc ib_conv en_h vdd vss tvfc_converter
xmirror gate_p gate_pc s1 s2 ramp vm ib_mir en_h vdd vss tvfc_mirror
xtrim ramp trim0_h trim1_h trim2_h trim3_h trim4_h en_h vdd vss tvfc_trim_cap
.ends tvfc_core
