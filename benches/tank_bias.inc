* gyro_tank bench bias
* Replicas of the tank's devices set vbq1, vbq2 and vbn, so that the tail sits
* at v_tail and each tank node at v_tank at every corner and sample, with the
* currents of the trim code bias_code, which the including bench sets. The
* ideal amplifiers and sources belong to the bench only.
.include $ROOT/sizing/gyro_osc.param

* side and tail currents at the trim code
.param side_current = {i_follower_code0 + bias_code*i_follower_step}
.param tail_current = {2*side_current}

* vbn replica of one tail device, its drain held at the tail voltage
irefn vdd dtail {tail_current/2}
xmbias dtail vbn vss vss sg13_lv_nmos w={sink_w*1e-6} l={sink_l*1e-6} ng={sink_ng} m=1
evbn vbnx vss vol='min(max(0.5 + 100*(v(dtail) - v_tail), 0), 1.2)'

* vbq1 replica of one sensing unit and its base resistor
xrbrep vbq1 brep vss rhigh w={rhigh_w*1e-6} l={rhigh_l*1e-6} m=1 b=0
xq1rep vdd brep erep1 vss npn13G2 Nx=1
irep1 erep1 vss {tail_current/4}
eq1 vbq1x vss vol='min(max(1.2 + 1000*(v_tail - v(erep1)), 0), 1.2)'

* vbq2 replica of one follower and its base chain of ry_segments segments
xryrep1 vbq2 yrep1 vss rhigh w={rhigh_w*1e-6} l={rhigh_l*1e-6} m=1 b=0
xryrep2 yrep1 yrep2 vss rhigh w={rhigh_w*1e-6} l={rhigh_l*1e-6} m=1 b=0
xryrep3 yrep2 yrep vss rhigh w={rhigh_w*1e-6} l={rhigh_l*1e-6} m=1 b=0
xq2rep vdd yrep erep2 vss npn13G2 Nx=1
irep2 erep2 vss {side_current}
eq2 vbq2x vss vol='min(max(1.2 + 1000*(v_tank - v(erep2)), 0), 1.2)'

* Hold each bias through a filter of 1 ms. Without it the servo of vbq2, a gain
* of 1000 around the replica's rhigh chain, broke into oscillation between the
* rails during a transient and stopped the tank.
rvbn vbnx vbn 1k
cvbn vbn vss 1u
rvbq1 vbq1x vbq1 1k
cvbq1 vbq1 vss 1u
rvbq2 vbq2x vbq2 1k
cvbq2 vbq2 vss 1u
