* gyro_tank bench bias
* Replicas of the tank's devices set vbq1, vbq2 and vbn, so that the tail sits
* at 0.15 V and each tank node at 0.25 V at every corner and sample. The ideal
* amplifiers and sources belong to the bench only.

* vbn replica of one tail device, its drain held at the tail voltage
irefn vdd dtail 180u
xmbias dtail vbn vss vss sg13_lv_nmos w=40u l=1u ng=8 m=1
evbn vbn vss vol='min(max(0.5 + 100*(v(dtail) - 0.15), 0), 1.2)'

* vbq1 replica of one sensing unit and its base resistor
xrbrep vbq1 brep vss rhigh w=0.5u l=20u m=1 b=0
xq1rep vdd brep erep1 vss npn13G2 Nx=1
irep1 erep1 vss 90u
eq1 vbq1 vss vol='min(max(1.2 + 1000*(0.15 - v(erep1)), 0), 1.2)'

* vbq2 replica of one follower and its base chain
xryrep1 vbq2 yrep1 vss rhigh w=0.5u l=20u m=1 b=0
xryrep2 yrep1 yrep2 vss rhigh w=0.5u l=20u m=1 b=0
xryrep3 yrep2 yrep vss rhigh w=0.5u l=20u m=1 b=0
xq2rep vdd yrep erep2 vss npn13G2 Nx=1
irep2 erep2 vss 180u
eq2 vbq2 vss vol='min(max(1.2 + 1000*(0.25 - v(erep2)), 0), 1.2)'
