* Estimated wire loads
* Routes of tvfc_top between its cells; the drawn core's own wiring comes from its extraction.
* Each value is a route's length times 0.1 fF/um of Metal2 over substrate, plus its vias.
.param cw_local=5f
.param cw_ramp=30f
.param cw_bias=30f
.param cw_signal=20f
.param cw_pin=100f

* Nets inside the leaf cells
* Each line below names a cell, the load of each listed net and the nets. make netlists adds a
* capacitor to vss for each one to the cell's netlist (spice/wire_loads.py). A logic node left with
* no load at all also makes the comparators' trip too fast for ngspice's time step.
*+ tvfc_comparator 3f a1 a2 b1 b2 d1 d2 enb ko3 kpc nb ncas o o2 o3 pb pc pm so2 st1 st2 st3 svg t1 t2 t3 vg vr x1 x2 y1
*+ tvfc_latch 3f y1 y2 qb q z1 z2 x qd
*+ tvfc_level_up 3f inb h1 h2
*+ tvfc_level_down 3f inb
