tank_ac: differential admittance of gyro_tank
.param bias_code = 4
.include $ROOT/benches/tank_bias.inc

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* tank with vbq2 on vdd, as in gyro_osc
* Hold por and clamp low and porb high, switches open, because the bench
* starts from the operating point, after the power-on pulses.
xdut vdd vss tp tn vbn vbs vbq1 vdd vss vdd vss gyro_tank

* differential test current, no DC
itestp 0 tp dc 0 ac 1
itestn tn 0 dc 0 ac 1

.control
set num_threads=1
ac dec 200 500meg 20g

* find the parallel resonance
let ydiff = 1/(v(tp) - v(tn))
let gdiff = real(ydiff)
let bdiff = imag(ydiff)
meas ac fres when bdiff=0 rise=1
meas ac gres find gdiff at=fres

* report in GHz and mS
let fres_ghz = fres/1e9
let gres_ms = gres*1e3
let gneg_ms = -gres_ms
echo "fres_ghz = $&fres_ghz"
echo "gres_ms = $&gres_ms"
echo "gneg_ms = $&gneg_ms"
.endc
.end
