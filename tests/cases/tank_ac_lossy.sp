* Lossy RLC tank

.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp

* inductance of 1.6 nH in two halves
la tp cm 0.8n
lb cm tn 0.8n
vcm cm vss 0.6

* capacitance of 1 pF
ct tp tn 1p

* loss of 0.8 mS
rloss tp tn 1250
.ends
