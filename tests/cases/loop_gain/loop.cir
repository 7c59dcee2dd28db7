* two-pole loop with a loaded input, for the loop-gain tests
* Running `ngspice -b loop.cir` here writes voltage.txt and current.txt, which are committed.
* Known answer: T(s) = gm1 R1 gm2 (Ro || Ri) / ((1 + s R1 C1) (1 + s (Ro || Ri) (Co + Ci))),
* with the values below; tests/test_loop.py works out its margins.
* first stage, inverting: the gate node g drives n1
g1 n1 0 g 0 1m
r1 n1 0 100k
c1 n1 0 200p
* second stage, non-inverting, into the driven node a
g2 0 a n1 0 1m
ro a 0 20k
co a 0 1p
* the load that the loop closes through: the gate
ri g 0 20k
ci g 0 1p
* Middlebrook's probe: + at the gate, - at the driven node
vprobe g a dc 0 ac 0
iprobe 0 a dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
alter vprobe acmag=1
ac dec 40 10 3G
wrdata voltage.txt v(a) v(g)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 3G
wrdata current.txt i(vprobe)
.endc
.end
