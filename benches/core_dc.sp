core_dc: operating point of gyro_osc at one trim code
.param code = 4
.param trim0_level = {code - 2*floor(code/2)}
.param trim1_level = {floor(code/2) - 2*floor(code/4)}
.param trim2_level = {floor(code/4)}

* supply and trim inputs
vsup vdd 0 {vdd}
vgnd vss 0 0
etrim0 trim0 0 vdd 0 {trim0_level}
etrim1 trim1 0 vdd 0 {trim1_level}
etrim2 trim2 0 vdd 0 {trim2_level}

* core and its output loads
xdut vdd vss trim0 trim1 trim2 outp outn gyro_osc
coutp outp vss 100f
coutn outn vss 100f

.control
set num_threads=1
op
let vbn_v = v(xdut.vbn)
let vbq1_v = v(xdut.vbq1)
let replica_v = v(xdut.xbias.vr)
let follower_mv = 1e3*(v(xdut.vbq1) - v(xdut.xbias.vr))
let vbnb_v = v(xdut.vbnb)
let x_v = v(xdut.xtank.xa)
let g_v = v(xdut.xtank.ga)
let base_v = v(xdut.xtank.ba)
let tail_v = v(xdut.xtank.tail)
let tank_v = v(xdut.tp)
let y_v = v(xdut.xtank.ya)
let out_v = v(outp)
let bc_forward_v = v(xdut.xtank.ba) - v(xdut.xtank.xa)
let idd_ma = -1e3*i(vsup)
print vbn_v vbq1_v replica_v follower_mv vbnb_v x_v g_v base_v tail_v tank_v y_v out_v bc_forward_v idd_ma
.endc
.end
