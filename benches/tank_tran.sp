tank_tran: free-running gyro_tank for 60 ns
.include $ROOT/sizing/gyro_osc.param
.param code = 4
.param bias_code = {code}
.include $ROOT/benches/tank_bias.inc

* largest step of the trim code
* A code outside 0 to 7 gives a step of 0, which ngspice refuses.
.param max_step = {code == 0 ? tran_step_c0 : code == 1 ? tran_step_c1 : code == 2 ? tran_step_c2 :
+ code == 3 ? tran_step_c3 : code == 4 ? tran_step_c4 : code == 5 ? tran_step_c5 :
+ code == 6 ? tran_step_c6 : code == 7 ? tran_step_c7 : 0}
.csparam max_step = {max_step}

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* tank with vbq2 on vdd, as in gyro_osc
* Hold por and clamp low and porb high, switches open, because the bench
* starts from the operating point, after the power-on pulses.
xdut vdd vss tp tn vbn vbs vbq1 vdd vss vdd vss gyro_tank

* buffer input on each tank node
cbufp tp vss {buffer_cin}
cbufn tn vss {buffer_cin}

* kick of 10 uA for 0.2 ns into one side
ikick 0 tp dc 0 pwl(0 0 0.2n 0 0.3n 10u 0.4n 0)

.control
set num_threads=1

* Gear integration, because the trapezoidal rule stalled with a time step too
* small where the sensing pair saturates at full swing
option method=gear

* run 60 ns and keep the last 10 ns
tran $&max_step 60n 50n $&max_step

* write the differential voltage for the post script
let vdiff = v(tp) - v(tn)
set wr_vecnames
set numdgt = 10
wrdata vdiff.txt vdiff
.endc
.end
