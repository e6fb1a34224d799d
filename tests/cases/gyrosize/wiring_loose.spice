* gyro_tank wiring case with a piece of tp that no resistor joins to tp
.subckt gyro_tank vdd vss tp tn vbn vbq1 vbq2
Rw0 tn tn__p1 1k
Cw0 tp tn__p1 20f
Cw1 tp__p2 vss 5f
.ends gyro_tank
