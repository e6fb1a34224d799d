* gyro_tank wiring case with a resistor of 0 Ohm
.subckt gyro_tank vdd vss tp tn vbn vbq1 vbq2
Rw0 tp tp__p1 0
Cw0 tp__p1 tn 2f
.ends gyro_tank
