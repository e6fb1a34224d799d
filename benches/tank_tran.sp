tank_tran: free-running gyro_tank for 60 ns
.include $ROOT/benches/tank_bias.inc

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* tank
xdut vdd vss tp tn vbn vbq1 vbq2 gyro_tank

* kick of 10 uA for 0.2 ns into one side
ikick 0 tp dc 0 pwl(0 0 0.2n 0 0.3n 10u 0.4n 0)

.control
set num_threads=1

* Gear integration, because the trapezoidal rule stalled with a time step too
* small where the sensing pair saturates at full swing
option method=gear
tran 2p 60n

* amplitude and frequency over the last 10 ns
let vdiff = v(tp) - v(tn)
meas tran vpp pp vdiff from=50n to=60n
meas tran tcross1 when vdiff=0 rise=1 from=50n
meas tran tcross2 when vdiff=0 rise=6 from=50n
let vpp_mv = vpp*1e3
let fosc_ghz = 5/(tcross2 - tcross1)/1e9
echo "vpp_mv = $&vpp_mv"
echo "fosc_ghz = $&fosc_ghz"
.endc
.end
