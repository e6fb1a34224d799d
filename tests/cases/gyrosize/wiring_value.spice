* gyro_tank wiring case with a capacitor whose value is no number
.subckt gyro_tank vdd vss tp tn vbn vbq1 vbq2
Rw0 tp tp__p1 1k
Cw0 tp__p1 tn 2.0xf
.ends gyro_tank
