* tvfc whole circuit, $title
.include $header
.include $netlist
$board
.param tth=$tth vsupply=$vsupply
$sources
.save $vectors

* Newton alone never finds the operating point, where the off trim plates float, and its failed
* attempt costs about 3 CPU seconds a run, so ngspice goes straight to gmin stepping.
.options noopiter

.control
set wr_singlescale
set wr_vecnames
tran 2n $tstop $limit
wrdata $out $vectors
.endc
.end
