tank_dc: operating point of gyro_tank
.param bias_code = 4
.include $ROOT/benches/tank_bias.inc

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* tank with vbq2 on vdd, as in gyro_osc
* Hold por and clamp low and porb high, switches open, because the bench
* starts from the operating point, after the power-on pulses.
xdut vdd vss tp tn vbn vbs vbq1 vdd vss vdd vss gyro_tank

.control
set num_threads=1
op

* node voltages
let vx_a = v(xdut.xa)
let vx_b = v(xdut.xb)
let vt_a = v(tp)
let vt_b = v(tn)
let vtail = v(xdut.tail)
let vbase_a = v(xdut.ba)
let vbase_b = v(xdut.bb)
let vgate_a = v(xdut.ga)
let vgate_b = v(xdut.gb)
echo "vx_a_v = $&vx_a"
echo "vx_b_v = $&vx_b"
echo "vt_a_v = $&vt_a"
echo "vt_b_v = $&vt_b"
echo "vtail_v = $&vtail"
echo "vbase_a_v = $&vbase_a"
echo "vbase_b_v = $&vbase_b"
echo "vgate_a_v = $&vgate_a"
echo "vgate_b_v = $&vgate_b"

* voltage across every load, sink and tail
let vload_a = v(vdd) - vx_a
let vload_b = v(vdd) - vx_b
let vsink_a = vt_a - v(vss)
let vsink_b = vt_b - v(vss)
let vtail_dev = vtail - v(vss)
echo "vload_a_v = $&vload_a"
echo "vload_b_v = $&vload_b"
echo "vsink_a_v = $&vsink_a"
echo "vsink_b_v = $&vsink_b"
echo "vtail_dev_v = $&vtail_dev"

* forward bias on the sensing pair's base-collector junctions
let vbc_a = vbase_a - vx_a
let vbc_b = vbase_b - vx_b
echo "vbc_a_v = $&vbc_a"
echo "vbc_b_v = $&vbc_b"

* smallest device voltage
let vdev = vector(5)
let vdev[0] = vload_a
let vdev[1] = vload_b
let vdev[2] = vsink_a
let vdev[3] = vsink_b
let vdev[4] = vtail_dev
let vmin = minimum(vdev)
echo "vdev_min_v = $&vmin"
.endc
.end
