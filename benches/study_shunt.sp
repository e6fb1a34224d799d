study_shunt: amplitude control by a shunt across Rf or across the tank
.param bias_code = 4
.include $ROOT/benches/tank_bias.inc

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* tank with vbq2 on vdd, as in gyro_osc
* Hold por and clamp low and porb high, switches open, because the bench
* starts from the operating point, after the power-on pulses.
xdut vdd vss tp tn vbn vbs vbq1 vdd vss vdd vss gyro_tank

* stand-ins for the two placements of the amplitude control device
.param rrf=1e12 rtank=1e12
rshrfa tp xdut.ma {rrf}
rshrfb tn xdut.mb {rrf}
rshtank tp tn {rtank}

* differential test current, no DC
itestp 0 tp dc 0 ac 1
itestn tn 0 dc 0 ac 1

.control
set num_threads=1

* shunt across each Rf
set case = 0
foreach r 1e12 4000 2000 1000 500 250
  let case = $case + 1
  set case = "$&case"
  alterparam rrf = $r
  alterparam rtank = 1e12
  reset
  ac dec 200 500meg 30g
  let ydiff = 1/(v(tp) - v(tn))
  let bdiff = imag(ydiff)
  let gdiff = real(ydiff)
  meas ac fres when bdiff=0 rise=1
  meas ac gres find gdiff at=fres
  let fghz = fres/1e9
  let gms = gres*1e3
  echo "rshunt_ohm_rf$case = $r"
  echo "fres_ghz_rf$case = $&fghz"
  echo "gres_ms_rf$case = $&gms"
end

* shunt across the tank
set case = 0
foreach r 1e12 4000 2000 1000 500
  let case = $case + 1
  set case = "$&case"
  alterparam rrf = 1e12
  alterparam rtank = $r
  reset
  ac dec 200 500meg 30g
  let ydiff = 1/(v(tp) - v(tn))
  let bdiff = imag(ydiff)
  let gdiff = real(ydiff)
  meas ac fres when bdiff=0 rise=1
  meas ac gres find gdiff at=fres
  let fghz = fres/1e9
  let gms = gres*1e3
  echo "rshunt_ohm_tank$case = $r"
  echo "fres_ghz_tank$case = $&fghz"
  echo "gres_ms_tank$case = $&gms"
end
.endc
.end
