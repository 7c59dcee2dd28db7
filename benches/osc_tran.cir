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

* A bench that measures whole periods ends the run at the first rising edge of osc after its last
* window's periods: a stop pauses the run at the first point after that time with osc low, a second
* at the next point with osc high, and wrdata writes the run up to there. ngspice may report the
* first pause as 'Too many iterations without convergence', the last message of a step that it cut
* and retried; the run goes on from the pause.
.control
set wr_singlescale
set wr_vecnames
$end_first
tran 2n $tstop $limit
$end_then
wrdata $out $vectors
.endc
.end
