* Negative-conductance RLC tank

.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp

* inductance of 2 nH in two halves
* The centre tap gives the tank nodes a DC path; the differential test current
* sees the halves in series and leaves no current in the tap source.
la tp cm 1n
lb cm tn 1n
vcm cm vss 0.6

* capacitance of 2 pF
ct tp tn 2p

* negative conductance of 1.5 mS
gneg tp tn tp tn -1.5m
.ends
