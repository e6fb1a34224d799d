* gyro_tank wiring case with a resistor that has no value
.subckt gyro_tank vdd vss tp tn vbn vbq1 vbq2
Rw0 tp tp__p1 1k
Rw1 tn tn__p1
Cw0 tp tn 20f
.ends gyro_tank
