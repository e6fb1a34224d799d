* gyro_tank wiring case with devices only
.subckt gyro_tank vdd vss tp tn vbn vbq1 vbq2
XRFA tp ma vss rppd w=1u l=4u m=1 b=0
XCTA tp tn cap_cmim w=11.44u l=11.44u m=1
.ends gyro_tank
