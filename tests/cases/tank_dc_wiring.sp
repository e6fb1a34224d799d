* Tank that shows its bias and power-on inputs on its probed nodes

.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp

* gate lines of the tail and the sinks on the tank nodes
btp tp vss v = v(vbn)
btn tn vss v = v(vbs)

* sensing-pair and follower bias on the tail and a collector node
btail tail vss v = v(vbq1)
bxa xa vss v = v(vbq2)

* power-on inputs on the other collector node, the bases and a gate
bxb xb vss v = v(porb)
bba ba vss v = v(por)
bbb bb vss v = v(clamp)
vga ga vss 0.5
vgb gb vss 0.5
.ends
