* lumped model whose supply is shorted by a second source
* vshort holds vdd at 1.0 V against vsup's 1.2 V, so the matrix is singular
* at every step and neither gmin nor source stepping finds an operating point.
vsup vdd 0 1.2
vshort vdd 0 1.0
vgnd vss 0 0
rtank vdd tp 1k
ctank tp vss 1p
rpeer vdd tn 1k
cpeer tn vss 1p

.control
set num_threads=1
option method=gear
tran 10p 70n 0 10p
let vout = v(tp) - v(tn)
let vt = v(tp) - v(tn)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata core.txt vout vt idd
echo "lumped_done = 1"
.endc
.end
