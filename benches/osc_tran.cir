* tvfc whole circuit, $title
.include $header
.include $netlist
$board
.param tth=$tth vsupply=$vsupply
$sources
.save $vectors

.control
set wr_singlescale
set wr_vecnames
tran 2n $tstop $limit
wrdata $out $vectors
.endc
.end
