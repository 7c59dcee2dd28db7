* Whole circuit on its board, with its supplies and the logic's input on osc
* The logic's outputs (en, sel_ref, trim4 to trim0) are driven by the deck that includes this file.

.include $ROOT/spice/tvfc_top.spice
.include $ROOT/benches/board.inc

.param vsupply={vdd}
vvdd vdd 0 {vsupply}
vvdd_core vdd_core 0 {vdd_core}

xtop vin amp_out amp_fb th_sw ref_sw en sel_ref trim4 trim3 trim2 trim1 trim0 osc vdd vdd_core 0 tvfc_top

* osc drives the logic's first synchroniser flip-flop and about 15 fF of route
xsync sync_q sync_qn 0 osc vdd_core vdd_core 0 sg13g2_dfrbp_1
cosc osc 0 15f
