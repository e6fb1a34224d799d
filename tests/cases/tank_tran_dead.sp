* Passive tank nodes that never oscillate

.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp

* each node held at 0.6 V through 1 kOhm with 1 pF, so the kick dies in ns
vmid mid vss 0.6
rp tp mid 1k
rn tn mid 1k
cp tp vss 1p
cn tn vss 1p
.ends
