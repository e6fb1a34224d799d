* Operating point with a sink least

.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp

* collector nodes
vxa xa vss 0.9
vxb xb vss 0.9

* tank nodes
vtp tp vss 0.14
vtn tn vss 0.26

* tail node
vtail tail vss 0.19

* sensing bases and load gates
vba ba vss 0.9
vbb bb vss 0.9
vga ga vss 0.5
vgb gb vss 0.5
.ends
