* gyro_tank wiring case with no subcircuit
Rw0 tp tp__p1 1k
Cw0 tp__p1 vss 100f
