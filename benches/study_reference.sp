study_reference: three reference cores of about 20 uA side by side

* common supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* current-mode bandgap, as drawn in gyro_bias
xm1f fa fg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
xm2f fb fg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
xq1f fa fa vss vss npn13G2 Nx=1
xr2af fa vss vss rppd w=1u l=235u m=1 b=0
xr1f fb fc vss rppd w=1u l=26u m=1 b=0
xq2f fc fc vss vss npn13G2 Nx=8
xr2bf fb vss vss rppd w=1u l=235u m=1 b=0
xa1f fg fa ft vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xa2f fd fb ft vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xa3f fg fd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xa4f fd fd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xa5f ft fn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xa6f fn fn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xa8f vdd fn vss rhigh w=0.5u l=10u m=1 b=0
xof fo fg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
vof fo vss 0.6

* VBE over R, the amplifier holding the resistor at the diode's voltage
xm1v va vg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
xm2v vb vg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
xq1v va va vss vss npn13G2 Nx=1
xrv vb vss vss rppd w=1u l=139u m=1 b=0
xa1v vg va vt vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xa2v vd vb vt vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xa3v vg vd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xa4v vd vd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xa5v vt vn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xa6v vn vn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xa8v vdd vn vss rhigh w=0.5u l=10u m=1 b=0
xov vo vg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
vov vo vss 0.6

* delta-VBE, the PMOS mirror forcing equal currents into the two diodes
xm1d da dg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
xm2d dg dg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
xq1d da da vss vss npn13G2 Nx=1
xq2d dg da de vss npn13G2 Nx=8
xrd de vss vss rppd w=1u l=10.4u m=1 b=0
xod do dg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
vod do vss 0.6

* Start each core on its biased solution, because each also has a solution
* with no current that the operating point can find
.nodeset v(fg)=0.65 v(vg)=0.65 v(dg)=0.6 v(fa)=0.72 v(va)=0.72 v(da)=0.72

.control
set num_threads=1
op
let flat_ua = 1e6*i(vof)
let vbe_r_ua = 1e6*i(vov)
let delta_vbe_ua = 1e6*i(vod)
print flat_ua vbe_r_ua delta_vbe_ua
.endc
.end
