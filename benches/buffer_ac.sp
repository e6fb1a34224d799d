buffer_ac: gain and input capacitance of gyro_buffer at the tank frequency
.include $ROOT/sizing/gyro_osc.param

* Bias the sinks from an ideal copy of the bias cell's diode, which belongs
* to the bench only

vsup vdd 0 {vdd}
vgnd vss 0 0
idiode vdd vbnb 25u
xdiode vbnb vbnb vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=1

* inputs at the tank's DC level, driven in anti-phase
vinp inp vss dc 0.35 ac 0.5
vinn inn vss dc 0.35 ac 0.5 180

* buffer with its precharge switches open and 100 fF on each output
xdut vdd vss inp inn vbnb vdd vdd outp outn gyro_buffer
coutp outp vss 100f
coutn outn vss 100f

.control
set num_threads=1
op
let out_dc_v = v(outp)
let base_dc_v = v(xdut.qp)
let side_ua = 1e6*(-i(vsup) - 25e-6)/2
print out_dc_v base_dc_v side_ua
ac lin 1 2.2e9 2.2e9
let gain = abs(v(outp) - v(outn))
let cin_ff = 1e15*imag(-i(vinp))/(2*pi*2.2e9*0.5)
print gain cin_ff
.endc
.end
