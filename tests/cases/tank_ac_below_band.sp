* Tank resonating below the sweep

.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp

* inductance of 2 nH in two halves
la tp cm 1n
lb cm tn 1n
vcm cm vss 0.6

* capacitance of 200 pF
* Resonance at 1/(2 pi sqrt(2 nH * 200 pF)) = 252 MHz, under the 500 MHz start.
ct tp tn 200p

* loss of 1 mS
rloss tp tn 1k
.ends
