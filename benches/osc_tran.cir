* tvfc whole circuit, $title
.include $header
.include $netlist
$bench
.param tth=$tth code=$code sel=$sel vsupply=$vsupply

.control
tran 2n $tstop $limit
wrdata $out v(osc) i(vvdd) i(vvdd_core)
.endc
.end
