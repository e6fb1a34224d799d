* gyro_tank wiring case for the reader's hand check
.subckt gyro_tank vdd vss tp tn vbn vbq1 vbq2
X1 tp__p1 vbn vss__p1 vss sg13_lv_nmos w=5u l=1u ng=1 m=1
X2 xa__p1 ga vdd vdd sg13_lv_pmos w=10u l=1.5u ng=1 m=1
X3 vdd yb__p1 tn__p1 vss npn13G2 nx=1
X4 vbq2 yb__p1 vss rhigh w=0.5u l=20u m=1 b=0
* tp: 1k in series with 100 fF to vss, and a floating piece between 4 fF pairs
Rw0 tp tp__p1 1k
Cw0 tp__p1 vss 100f
Cw3 tp net_7_5_42_9 4f
Cw4 net_7_5_42_9 vss 4e-15
* tp to tn and tp to xa
Cw1 tp tn 20e-15
Cw2 tp
+ xa 2f
* tn: 500 Ohm in series with 50 fF to vdd
Rw1 tn tn__p1 500
Cw5 tn__p1 vdd 50f
* xa: 2k in series with 10 fF to yb, and 30 fF to a vss piece 100 Ohm away
Rw2 xa xa__p1 2000
Cw6 xa__p1 yb 10f
Rw3 vss vss__p1 100
Cw7 xa vss__p1 30f
* yb: 3k, 25 fF and 1k to ga
Rw4 yb yb__p1 3k
Rw5 ga ga__p1 1.0e3
Cw8 yb__p1 ga__p1 25f
.ends gyro_tank
