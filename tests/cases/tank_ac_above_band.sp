* Tank resonating above the sweep

.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp

* inductance of 0.2 nH in two halves
la tp cm 0.1n
lb cm tn 0.1n
vcm cm vss 0.6

* capacitance of 0.1 pF
* Resonance at 1/(2 pi sqrt(0.2 nH * 0.1 pF)) = 35.6 GHz, over the 20 GHz stop.
ct tp tn 0.1p

* loss of 1 mS
rloss tp tn 1k
.ends
