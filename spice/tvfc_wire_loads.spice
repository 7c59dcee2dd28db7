* Estimated wire loads
* Schematic runs add these until the drawn and extracted core replaces its part. Each value is
* a route's length times 0.1 fF/um of Metal2 over substrate, plus its vias.
.param cw_local=5f
.param cw_ramp=60f
.param cw_bias=30f
.param cw_gate=40f
.param cw_signal=20f
.param cw_pin=100f
