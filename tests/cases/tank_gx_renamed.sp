* Collector node with a renamed load device

.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp

* load device under another name
xmload xa ga vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
vga ga vss 0.65

* conductance of 10 uS to a fixed level
rxa xa xr 100k
vxr xr vss 0.3

* follower base, sensing base and tank nodes
rya ya vss 10k
rba ba vss 10k
rtp tp vss 10k
rtn tn vss 10k
.ends
