* Bias cell that reads its trim inputs back as a code

.subckt gyro_bias vdd vss trim0 trim1 trim2 vbn vbs vbq1 vbnb por porb clamp

* trim code of the inputs, in volts
bcode code vss v = (v(trim0) + 2*v(trim1) + 4*v(trim2)) / v(vdd)

* outputs that carry the code, 0.1 V a step, with their own offsets
bvbn vbn vss v = 0.1*v(code) + 0.01
bvbs vbs vss v = 0.1*v(code) + 0.02
vvbq1 vbq1 vss 0.93
vvbnb vbnb vss 0.5

* power-on outputs after start-up
vpor por vss 0
vporb porb vss 1.2
vclamp clamp vss 0
.ends
