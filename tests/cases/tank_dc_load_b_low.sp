* Operating point with load B least

.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp

* collector nodes
vxa xa vss 0.94
vxb xb vss 1.03

* tank nodes
vtp tp vss 0.3
vtn tn vss 0.32

* tail node
vtail tail vss 0.22

* sensing bases and load gates
vba ba vss 0.9
vbb bb vss 0.9
vga ga vss 0.5
vgb gb vss 0.5
.ends
