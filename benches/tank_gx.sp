tank_gx: conductance on the collector nodes of gyro_tank
.include $ROOT/sizing/gyro_osc.param
.param bias_code = 4
.include $ROOT/benches/tank_bias.inc

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* tank with vbq2 on vdd, as in gyro_osc, and its tank nodes, follower bases
* and sensing bases held at AC ground
* Hold por and clamp low and porb high, switches open, because the bench
* starts from the operating point, after the power-on pulses.
xdut vdd vss tp tn vbn vbs vbq1 vdd vss vdd vss gyro_tank
cholp tp 0 1u
choln tn 0 1u
choly xdut.ya 0 1u
cholb xdut.ba 0 1u

* test current into xa, no DC
itest 0 xdut.xa dc 0 ac 1

* one rhigh segment at the corner, and the chains' segment counts
vseg seg 0 1
xseg seg 0 vss rhigh w={rhigh_w*1e-6} l={rhigh_l*1e-6} m=1 b=0
vsense nsense 0 {rs_segments}
vbias nbias 0 {ry_segments}

.control
set num_threads=1
op

* budget terms from the operating point
let rseg = -1/i(vseg)
let gload = @n.xdut.xmpa.nsg13_lv_pmos[gds]
let gsense = 1/(v(nsense)*rseg)
let gbias = 1/(v(nbias)*rseg)
let gx_us = 1e6*(gload + gsense + gbias)
let gload_us = 1e6*gload
let gsense_us = 1e6*gsense
let gbias_us = 1e6*gbias
echo "gload_us = $&gload_us"
echo "gsense_us = $&gsense_us"
echo "gbias_us = $&gbias_us"
echo "gx_us = $&gx_us"
set gbias_keep = $&gbias_us

* the same node in AC, at 100 MHz where the operating-point terms alone
* should hold, and at 2.5 GHz where the resistors' substrate capacitance adds
* to them; the base chain is shorted by the held follower base, so its term
* is added back
ac lin 1 100meg 100meg
let gx_100m_us = 1e6*real(1/v(xdut.xa)) + $gbias_keep
echo "gx_100m_us = $&gx_100m_us"
ac lin 1 2.5g 2.5g
let gx_rf_us = 1e6*real(1/v(xdut.xa)) + $gbias_keep
echo "gx_rf_us = $&gx_rf_us"
.endc
.end
