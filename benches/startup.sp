startup: gyro_osc from a supply ramp, one trim code a run
.param code = 4
.include $ROOT/sizing/gyro_osc.param

* trim bits of the code as static logic levels
.param trim0_level = {code - 2*floor(code/2)}
.param trim1_level = {floor(code/2) - 2*floor(code/4)}
.param trim2_level = {floor(code/4)}

* largest step of the trim code
* A code outside 0 to 7 gives a step of 0, which ngspice refuses.
.param max_step = {code == 0 ? tran_step_c0 : code == 1 ? tran_step_c1 : code == 2 ? tran_step_c2 :
+ code == 3 ? tran_step_c3 : code == 4 ? tran_step_c4 : code == 5 ? tran_step_c5 :
+ code == 6 ? tran_step_c6 : code == 7 ? tran_step_c7 : 0}
.csparam max_step = {max_step}

* Size the noise current about as sqrt(kTC) over sqrt(sample time x period),
* with 190 fF across the tank at 300 K, a 10 ps sample and a 0.45 ns period,
* the same at every corner. It runs for the whole transient.
.param noise_rms = 0.4u

* supply ramp over 1 ns from 0
vsup vdd 0 pwl(0 0 1n {vdd})
vgnd vss 0 0

* trim inputs follow the supply
etrim0 trim0 0 vdd 0 {trim0_level}
etrim1 trim1 0 vdd 0 {trim1_level}
etrim2 trim2 0 vdd 0 {trim2_level}

* core
xdut vdd vss trim0 trim1 trim2 outp outn gyro_osc

* load of each output
coutp outp vss 100f
coutn outn vss 100f

* thermal-size noise across the tank
inoise xdut.tp xdut.tn dc 0 trrandom(2 10p 0 {noise_rms} 0)

.control
set num_threads=1

* Gear integration, because the trapezoidal rule stalled with a time step too
* small where the sensing pair saturates at full swing
option method=gear

* run 70 ns from the start of the ramp
tran $&max_step 70n 0 $&max_step

* write the output and the AC-coupled bases for the post script
let vout = v(outp) - v(outn)
let ba = v(xdut.xtank.ba)
let bb = v(xdut.xtank.bb)
let ya = v(xdut.xtank.ya)
let yb = v(xdut.xtank.yb)
let qa = v(xdut.xbuffer.qp)
let qb = v(xdut.xbuffer.qn)
set wr_singlescale
set wr_vecnames
set numdgt = 8
wrdata startup.txt vout ba bb ya yb qa qb
.endc
.end
