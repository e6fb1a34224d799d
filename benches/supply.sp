supply: total supply current of gyro_osc at every trim code
.param code = 0

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* trim inputs, set for each code below
etrim0 trim0 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim2 trim2 0 vdd 0 0

* core and its output loads
xdut vdd vss trim0 trim1 trim2 outp outn gyro_osc
coutp outp vss 100f
coutn outn vss 100f

.control
set num_threads=1

* operating point at each code
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  alter etrim0 gain = $&bit0
  alter etrim1 gain = $&bit1
  alter etrim2 gain = $&bit2
  op
  let idd_ma = -1e3*i(vsup)
  echo "supply: code $code"
  print idd_ma
end
.endc
.end
