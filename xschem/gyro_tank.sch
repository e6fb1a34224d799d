v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gyro_tank} 0 -1200 0 0 0.8 0.8 {}
C {devices/iopin.sym} 0 -1100 0 0 {name=p1 lab=vdd}
N 0 -1100 40 -1100 {lab=vdd}
C {devices/lab_pin.sym} 40 -1100 0 1 {name=lp1 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 0 -1060 0 0 {name=p2 lab=vss}
N 0 -1060 40 -1060 {lab=vss}
C {devices/lab_pin.sym} 40 -1060 0 1 {name=lp2 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 0 -1020 0 0 {name=p3 lab=tp}
N 0 -1020 40 -1020 {lab=tp}
C {devices/lab_pin.sym} 40 -1020 0 1 {name=lp3 sig_type=std_logic lab=tp}
C {devices/iopin.sym} 0 -980 0 0 {name=p4 lab=tn}
N 0 -980 40 -980 {lab=tn}
C {devices/lab_pin.sym} 40 -980 0 1 {name=lp4 sig_type=std_logic lab=tn}
C {devices/ipin.sym} 0 -940 0 0 {name=p5 lab=vbn}
N 0 -940 40 -940 {lab=vbn}
C {devices/lab_pin.sym} 40 -940 0 1 {name=lp5 sig_type=std_logic lab=vbn}
C {devices/ipin.sym} 0 -900 0 0 {name=p6 lab=vbq1}
N 0 -900 40 -900 {lab=vbq1}
C {devices/lab_pin.sym} 40 -900 0 1 {name=lp6 sig_type=std_logic lab=vbq1}
C {devices/ipin.sym} 0 -860 0 0 {name=p7 lab=vbq2}
N 0 -860 40 -860 {lab=vbq2}
C {devices/lab_pin.sym} 40 -860 0 1 {name=lp7 sig_type=std_logic lab=vbq2}
C {sg13g2_pr/npn13G2.sym} 300 -400 0 0 {name=Q1A1 model=npn13G2 spiceprefix=X Nx=tcleval($gyro(q_nx))}
N 320 -430 320 -450 {lab=xa}
C {devices/lab_pin.sym} 320 -450 1 0 {name=l30 sig_type=std_logic lab=xa}
N 280 -400 260 -400 {lab=ba}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l32 sig_type=std_logic lab=ba}
N 320 -370 320 -350 {lab=tail}
C {devices/lab_pin.sym} 320 -350 3 0 {name=l34 sig_type=std_logic lab=tail}
N 320 -400 340 -400 {lab=vss}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 -400 0 0 {name=Q1A2 model=npn13G2 spiceprefix=X Nx=tcleval($gyro(q_nx))}
N 440 -430 440 -450 {lab=xa}
C {devices/lab_pin.sym} 440 -450 1 0 {name=l39 sig_type=std_logic lab=xa}
N 400 -400 380 -400 {lab=ba}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l41 sig_type=std_logic lab=ba}
N 440 -370 440 -350 {lab=tail}
C {devices/lab_pin.sym} 440 -350 3 0 {name=l43 sig_type=std_logic lab=tail}
N 440 -400 460 -400 {lab=vss}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 -400 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=tcleval($gyro(q_nx))}
N 560 -430 560 -450 {lab=vdd}
C {devices/lab_pin.sym} 560 -450 1 0 {name=l48 sig_type=std_logic lab=vdd}
N 520 -400 500 -400 {lab=ya}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l50 sig_type=std_logic lab=ya}
N 560 -370 560 -350 {lab=ea}
C {devices/lab_pin.sym} 560 -350 3 0 {name=l52 sig_type=std_logic lab=ea}
N 560 -400 580 -400 {lab=vss}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 660 -400 0 0 {name=RFA model=rppd body=vss spiceprefix=X w="tcleval($gyro(rf_w)u)" l="tcleval($gyro(rf_l)u)" m=1 b=0}
N 660 -430 660 -450 {lab=tp}
C {devices/lab_pin.sym} 660 -450 1 0 {name=l57 sig_type=std_logic lab=tp}
N 660 -370 660 -350 {lab=ma}
C {devices/lab_pin.sym} 660 -350 3 0 {name=l59 sig_type=std_logic lab=ma}
C {sg13g2_pr/cap_cmim.sym} 740 -400 0 0 {name=CCA model=cap_cmim spiceprefix=X w="tcleval($gyro(cc_side)u)" l="tcleval($gyro(cc_side)u)" m=1}
N 740 -430 740 -450 {lab=ma}
C {devices/lab_pin.sym} 740 -450 1 0 {name=l62 sig_type=std_logic lab=ma}
N 740 -370 740 -350 {lab=ba}
C {devices/lab_pin.sym} 740 -350 3 0 {name=l64 sig_type=std_logic lab=ba}
C {sg13g2_pr/cap_cmim.sym} 820 -400 0 0 {name=C1A model=cap_cmim spiceprefix=X w="tcleval($gyro(c1_side)u)" l="tcleval($gyro(c1_side)u)" m=1}
N 820 -430 820 -450 {lab=ba}
C {devices/lab_pin.sym} 820 -450 1 0 {name=l67 sig_type=std_logic lab=ba}
N 820 -370 820 -350 {lab=tail}
C {devices/lab_pin.sym} 820 -350 3 0 {name=l69 sig_type=std_logic lab=tail}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CXA model=cap_cmim spiceprefix=X w="tcleval($gyro(cx_side)u)" l="tcleval($gyro(cx_side)u)" m=1}
N 900 -430 900 -450 {lab=xa}
C {devices/lab_pin.sym} 900 -450 1 0 {name=l72 sig_type=std_logic lab=xa}
N 900 -370 900 -350 {lab=ya}
C {devices/lab_pin.sym} 900 -350 3 0 {name=l74 sig_type=std_logic lab=ya}
C {sg13g2_pr/rhigh.sym} 980 -400 0 0 {name=RBA model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 980 -430 980 -450 {lab=vbq1}
C {devices/lab_pin.sym} 980 -450 1 0 {name=l77 sig_type=std_logic lab=vbq1}
N 980 -370 980 -350 {lab=ba}
C {devices/lab_pin.sym} 980 -350 3 0 {name=l79 sig_type=std_logic lab=ba}
C {sg13g2_pr/rhigh.sym} 1060 -400 0 0 {name=RYA1 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 1060 -430 1060 -450 {lab=vbq2}
C {devices/lab_pin.sym} 1060 -450 1 0 {name=l82 sig_type=std_logic lab=vbq2}
N 1060 -370 1060 -350 {lab=ka1}
C {devices/lab_pin.sym} 1060 -350 3 0 {name=l84 sig_type=std_logic lab=ka1}
C {sg13g2_pr/rhigh.sym} 1140 -400 0 0 {name=RYA2 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 1140 -430 1140 -450 {lab=ka1}
C {devices/lab_pin.sym} 1140 -450 1 0 {name=l87 sig_type=std_logic lab=ka1}
N 1140 -370 1140 -350 {lab=ka2}
C {devices/lab_pin.sym} 1140 -350 3 0 {name=l89 sig_type=std_logic lab=ka2}
C {sg13g2_pr/rhigh.sym} 1220 -400 0 0 {name=RYA3 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 1220 -430 1220 -450 {lab=ka2}
C {devices/lab_pin.sym} 1220 -450 1 0 {name=l92 sig_type=std_logic lab=ka2}
N 1220 -370 1220 -350 {lab=ya}
C {devices/lab_pin.sym} 1220 -350 3 0 {name=l94 sig_type=std_logic lab=ya}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MPA model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(load_w)u)" l="tcleval($gyro(load_l)u)" ng=tcleval($gyro(load_ng)) m=1}
N 320 -730 320 -750 {lab=vdd}
C {devices/lab_pin.sym} 320 -750 1 0 {name=l97 sig_type=std_logic lab=vdd}
N 280 -700 260 -700 {lab=ga}
C {devices/lab_pin.sym} 260 -700 0 0 {name=l99 sig_type=std_logic lab=ga}
N 320 -670 320 -650 {lab=xa}
C {devices/lab_pin.sym} 320 -650 3 0 {name=l101 sig_type=std_logic lab=xa}
N 320 -700 340 -700 {lab=vdd}
C {devices/lab_pin.sym} 340 -700 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 620 -700 0 0 {name=RSA1 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 620 -730 620 -750 {lab=xa}
C {devices/lab_pin.sym} 620 -750 1 0 {name=l115 sig_type=std_logic lab=xa}
N 620 -670 620 -650 {lab=sa1}
C {devices/lab_pin.sym} 620 -650 3 0 {name=l117 sig_type=std_logic lab=sa1}
C {sg13g2_pr/rhigh.sym} 700 -700 0 0 {name=RSA2 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 700 -730 700 -750 {lab=sa1}
C {devices/lab_pin.sym} 700 -750 1 0 {name=l120 sig_type=std_logic lab=sa1}
N 700 -670 700 -650 {lab=sa2}
C {devices/lab_pin.sym} 700 -650 3 0 {name=l122 sig_type=std_logic lab=sa2}
C {sg13g2_pr/rhigh.sym} 780 -700 0 0 {name=RSA3 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 780 -730 780 -750 {lab=sa2}
C {devices/lab_pin.sym} 780 -750 1 0 {name=l125 sig_type=std_logic lab=sa2}
N 780 -670 780 -650 {lab=sa3}
C {devices/lab_pin.sym} 780 -650 3 0 {name=l127 sig_type=std_logic lab=sa3}
C {sg13g2_pr/rhigh.sym} 860 -700 0 0 {name=RSA4 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 860 -730 860 -750 {lab=sa3}
C {devices/lab_pin.sym} 860 -750 1 0 {name=l130 sig_type=std_logic lab=sa3}
N 860 -670 860 -650 {lab=sa4}
C {devices/lab_pin.sym} 860 -650 3 0 {name=l132 sig_type=std_logic lab=sa4}
C {sg13g2_pr/rhigh.sym} 940 -700 0 0 {name=RSA5 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 940 -730 940 -750 {lab=sa4}
C {devices/lab_pin.sym} 940 -750 1 0 {name=l135 sig_type=std_logic lab=sa4}
N 940 -670 940 -650 {lab=ga}
C {devices/lab_pin.sym} 940 -650 3 0 {name=l137 sig_type=std_logic lab=ga}
C {sg13g2_pr/rhigh.sym} 620 -1000 0 0 {name=RDA1 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 620 -1030 620 -1050 {lab=ga}
C {devices/lab_pin.sym} 620 -1050 1 0 {name=l140 sig_type=std_logic lab=ga}
N 620 -970 620 -950 {lab=da1}
C {devices/lab_pin.sym} 620 -950 3 0 {name=l142 sig_type=std_logic lab=da1}
C {sg13g2_pr/rhigh.sym} 700 -1000 0 0 {name=RDA2 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 700 -1030 700 -1050 {lab=da1}
C {devices/lab_pin.sym} 700 -1050 1 0 {name=l145 sig_type=std_logic lab=da1}
N 700 -970 700 -950 {lab=da2}
C {devices/lab_pin.sym} 700 -950 3 0 {name=l147 sig_type=std_logic lab=da2}
C {sg13g2_pr/rhigh.sym} 780 -1000 0 0 {name=RDA3 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 780 -1030 780 -1050 {lab=da2}
C {devices/lab_pin.sym} 780 -1050 1 0 {name=l150 sig_type=std_logic lab=da2}
N 780 -970 780 -950 {lab=da3}
C {devices/lab_pin.sym} 780 -950 3 0 {name=l152 sig_type=std_logic lab=da3}
C {sg13g2_pr/rhigh.sym} 860 -1000 0 0 {name=RDA4 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 860 -1030 860 -1050 {lab=da3}
C {devices/lab_pin.sym} 860 -1050 1 0 {name=l155 sig_type=std_logic lab=da3}
N 860 -970 860 -950 {lab=da4}
C {devices/lab_pin.sym} 860 -950 3 0 {name=l157 sig_type=std_logic lab=da4}
C {sg13g2_pr/rhigh.sym} 940 -1000 0 0 {name=RDA5 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 940 -1030 940 -1050 {lab=da4}
C {devices/lab_pin.sym} 940 -1050 1 0 {name=l160 sig_type=std_logic lab=da4}
N 940 -970 940 -950 {lab=da5}
C {devices/lab_pin.sym} 940 -950 3 0 {name=l162 sig_type=std_logic lab=da5}
C {sg13g2_pr/rhigh.sym} 1020 -1000 0 0 {name=RDA6 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 1020 -1030 1020 -1050 {lab=da5}
C {devices/lab_pin.sym} 1020 -1050 1 0 {name=l165 sig_type=std_logic lab=da5}
N 1020 -970 1020 -950 {lab=da6}
C {devices/lab_pin.sym} 1020 -950 3 0 {name=l167 sig_type=std_logic lab=da6}
C {sg13g2_pr/rhigh.sym} 1100 -1000 0 0 {name=RDA7 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 1100 -1030 1100 -1050 {lab=da6}
C {devices/lab_pin.sym} 1100 -1050 1 0 {name=l170 sig_type=std_logic lab=da6}
N 1100 -970 1100 -950 {lab=da7}
C {devices/lab_pin.sym} 1100 -950 3 0 {name=l172 sig_type=std_logic lab=da7}
C {sg13g2_pr/rhigh.sym} 1180 -1000 0 0 {name=RDA8 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 1180 -1030 1180 -1050 {lab=da7}
C {devices/lab_pin.sym} 1180 -1050 1 0 {name=l175 sig_type=std_logic lab=da7}
N 1180 -970 1180 -950 {lab=da8}
C {devices/lab_pin.sym} 1180 -950 3 0 {name=l177 sig_type=std_logic lab=da8}
C {sg13g2_pr/rhigh.sym} 1260 -1000 0 0 {name=RDA9 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 1260 -1030 1260 -1050 {lab=da8}
C {devices/lab_pin.sym} 1260 -1050 1 0 {name=l180 sig_type=std_logic lab=da8}
N 1260 -970 1260 -950 {lab=da9}
C {devices/lab_pin.sym} 1260 -950 3 0 {name=l182 sig_type=std_logic lab=da9}
C {sg13g2_pr/rhigh.sym} 1340 -1000 0 0 {name=RDA10 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 1340 -1030 1340 -1050 {lab=da9}
C {devices/lab_pin.sym} 1340 -1050 1 0 {name=l185 sig_type=std_logic lab=da9}
N 1340 -970 1340 -950 {lab=da10}
C {devices/lab_pin.sym} 1340 -950 3 0 {name=l187 sig_type=std_logic lab=da10}
C {sg13g2_pr/rhigh.sym} 1420 -1000 0 0 {name=RDA11 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 1420 -1030 1420 -1050 {lab=da10}
C {devices/lab_pin.sym} 1420 -1050 1 0 {name=l190 sig_type=std_logic lab=da10}
N 1420 -970 1420 -950 {lab=da11}
C {devices/lab_pin.sym} 1420 -950 3 0 {name=l192 sig_type=std_logic lab=da11}
C {sg13g2_pr/rhigh.sym} 1500 -1000 0 0 {name=RDA12 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 1500 -1030 1500 -1050 {lab=da11}
C {devices/lab_pin.sym} 1500 -1050 1 0 {name=l195 sig_type=std_logic lab=da11}
N 1500 -970 1500 -950 {lab=vss}
C {devices/lab_pin.sym} 1500 -950 3 0 {name=l197 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(sink_w)u)" l="tcleval($gyro(sink_l)u)" ng=tcleval($gyro(sink_ng)) m=1}
N 320 -180 320 -200 {lab=tp}
C {devices/lab_pin.sym} 320 -200 1 0 {name=l200 sig_type=std_logic lab=tp}
N 280 -150 260 -150 {lab=vbs}
C {devices/lab_pin.sym} 260 -150 0 0 {name=l202 sig_type=std_logic lab=vbs}
N 320 -120 320 -100 {lab=vss}
C {devices/lab_pin.sym} 320 -100 3 0 {name=l204 sig_type=std_logic lab=vss}
N 320 -150 340 -150 {lab=vss}
C {devices/lab_pin.sym} 340 -150 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 -400 0 0 {name=Q1B1 model=npn13G2 spiceprefix=X Nx=tcleval($gyro(q_nx))}
N 1920 -430 1920 -450 {lab=xb}
C {devices/lab_pin.sym} 1920 -450 1 0 {name=l209 sig_type=std_logic lab=xb}
N 1880 -400 1860 -400 {lab=bb}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l211 sig_type=std_logic lab=bb}
N 1920 -370 1920 -350 {lab=tail}
C {devices/lab_pin.sym} 1920 -350 3 0 {name=l213 sig_type=std_logic lab=tail}
N 1920 -400 1940 -400 {lab=vss}
C {devices/lab_pin.sym} 1940 -400 0 1 {name=l215 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2020 -400 0 0 {name=Q1B2 model=npn13G2 spiceprefix=X Nx=tcleval($gyro(q_nx))}
N 2040 -430 2040 -450 {lab=xb}
C {devices/lab_pin.sym} 2040 -450 1 0 {name=l218 sig_type=std_logic lab=xb}
N 2000 -400 1980 -400 {lab=bb}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l220 sig_type=std_logic lab=bb}
N 2040 -370 2040 -350 {lab=tail}
C {devices/lab_pin.sym} 2040 -350 3 0 {name=l222 sig_type=std_logic lab=tail}
N 2040 -400 2060 -400 {lab=vss}
C {devices/lab_pin.sym} 2060 -400 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2140 -400 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=tcleval($gyro(q_nx))}
N 2160 -430 2160 -450 {lab=vdd}
C {devices/lab_pin.sym} 2160 -450 1 0 {name=l227 sig_type=std_logic lab=vdd}
N 2120 -400 2100 -400 {lab=yb}
C {devices/lab_pin.sym} 2100 -400 0 0 {name=l229 sig_type=std_logic lab=yb}
N 2160 -370 2160 -350 {lab=eb}
C {devices/lab_pin.sym} 2160 -350 3 0 {name=l231 sig_type=std_logic lab=eb}
N 2160 -400 2180 -400 {lab=vss}
C {devices/lab_pin.sym} 2180 -400 0 1 {name=l233 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2260 -400 0 0 {name=RFB model=rppd body=vss spiceprefix=X w="tcleval($gyro(rf_w)u)" l="tcleval($gyro(rf_l)u)" m=1 b=0}
N 2260 -430 2260 -450 {lab=tn}
C {devices/lab_pin.sym} 2260 -450 1 0 {name=l236 sig_type=std_logic lab=tn}
N 2260 -370 2260 -350 {lab=mb}
C {devices/lab_pin.sym} 2260 -350 3 0 {name=l238 sig_type=std_logic lab=mb}
C {sg13g2_pr/cap_cmim.sym} 2340 -400 0 0 {name=CCB model=cap_cmim spiceprefix=X w="tcleval($gyro(cc_side)u)" l="tcleval($gyro(cc_side)u)" m=1}
N 2340 -430 2340 -450 {lab=mb}
C {devices/lab_pin.sym} 2340 -450 1 0 {name=l241 sig_type=std_logic lab=mb}
N 2340 -370 2340 -350 {lab=bb}
C {devices/lab_pin.sym} 2340 -350 3 0 {name=l243 sig_type=std_logic lab=bb}
C {sg13g2_pr/cap_cmim.sym} 2420 -400 0 0 {name=C1B model=cap_cmim spiceprefix=X w="tcleval($gyro(c1_side)u)" l="tcleval($gyro(c1_side)u)" m=1}
N 2420 -430 2420 -450 {lab=bb}
C {devices/lab_pin.sym} 2420 -450 1 0 {name=l246 sig_type=std_logic lab=bb}
N 2420 -370 2420 -350 {lab=tail}
C {devices/lab_pin.sym} 2420 -350 3 0 {name=l248 sig_type=std_logic lab=tail}
C {sg13g2_pr/cap_cmim.sym} 2500 -400 0 0 {name=CXB model=cap_cmim spiceprefix=X w="tcleval($gyro(cx_side)u)" l="tcleval($gyro(cx_side)u)" m=1}
N 2500 -430 2500 -450 {lab=xb}
C {devices/lab_pin.sym} 2500 -450 1 0 {name=l251 sig_type=std_logic lab=xb}
N 2500 -370 2500 -350 {lab=yb}
C {devices/lab_pin.sym} 2500 -350 3 0 {name=l253 sig_type=std_logic lab=yb}
C {sg13g2_pr/rhigh.sym} 2580 -400 0 0 {name=RBB model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2580 -430 2580 -450 {lab=vbq1}
C {devices/lab_pin.sym} 2580 -450 1 0 {name=l256 sig_type=std_logic lab=vbq1}
N 2580 -370 2580 -350 {lab=bb}
C {devices/lab_pin.sym} 2580 -350 3 0 {name=l258 sig_type=std_logic lab=bb}
C {sg13g2_pr/rhigh.sym} 2660 -400 0 0 {name=RYB1 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2660 -430 2660 -450 {lab=vbq2}
C {devices/lab_pin.sym} 2660 -450 1 0 {name=l261 sig_type=std_logic lab=vbq2}
N 2660 -370 2660 -350 {lab=kb1}
C {devices/lab_pin.sym} 2660 -350 3 0 {name=l263 sig_type=std_logic lab=kb1}
C {sg13g2_pr/rhigh.sym} 2740 -400 0 0 {name=RYB2 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2740 -430 2740 -450 {lab=kb1}
C {devices/lab_pin.sym} 2740 -450 1 0 {name=l266 sig_type=std_logic lab=kb1}
N 2740 -370 2740 -350 {lab=kb2}
C {devices/lab_pin.sym} 2740 -350 3 0 {name=l268 sig_type=std_logic lab=kb2}
C {sg13g2_pr/rhigh.sym} 2820 -400 0 0 {name=RYB3 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2820 -430 2820 -450 {lab=kb2}
C {devices/lab_pin.sym} 2820 -450 1 0 {name=l271 sig_type=std_logic lab=kb2}
N 2820 -370 2820 -350 {lab=yb}
C {devices/lab_pin.sym} 2820 -350 3 0 {name=l273 sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -700 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(load_w)u)" l="tcleval($gyro(load_l)u)" ng=tcleval($gyro(load_ng)) m=1}
N 1920 -730 1920 -750 {lab=vdd}
C {devices/lab_pin.sym} 1920 -750 1 0 {name=l276 sig_type=std_logic lab=vdd}
N 1880 -700 1860 -700 {lab=gb}
C {devices/lab_pin.sym} 1860 -700 0 0 {name=l278 sig_type=std_logic lab=gb}
N 1920 -670 1920 -650 {lab=xb}
C {devices/lab_pin.sym} 1920 -650 3 0 {name=l280 sig_type=std_logic lab=xb}
N 1920 -700 1940 -700 {lab=vdd}
C {devices/lab_pin.sym} 1940 -700 0 1 {name=l282 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 2220 -700 0 0 {name=RSB1 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2220 -730 2220 -750 {lab=xb}
C {devices/lab_pin.sym} 2220 -750 1 0 {name=l294 sig_type=std_logic lab=xb}
N 2220 -670 2220 -650 {lab=sb1}
C {devices/lab_pin.sym} 2220 -650 3 0 {name=l296 sig_type=std_logic lab=sb1}
C {sg13g2_pr/rhigh.sym} 2300 -700 0 0 {name=RSB2 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2300 -730 2300 -750 {lab=sb1}
C {devices/lab_pin.sym} 2300 -750 1 0 {name=l299 sig_type=std_logic lab=sb1}
N 2300 -670 2300 -650 {lab=sb2}
C {devices/lab_pin.sym} 2300 -650 3 0 {name=l301 sig_type=std_logic lab=sb2}
C {sg13g2_pr/rhigh.sym} 2380 -700 0 0 {name=RSB3 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2380 -730 2380 -750 {lab=sb2}
C {devices/lab_pin.sym} 2380 -750 1 0 {name=l304 sig_type=std_logic lab=sb2}
N 2380 -670 2380 -650 {lab=sb3}
C {devices/lab_pin.sym} 2380 -650 3 0 {name=l306 sig_type=std_logic lab=sb3}
C {sg13g2_pr/rhigh.sym} 2460 -700 0 0 {name=RSB4 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2460 -730 2460 -750 {lab=sb3}
C {devices/lab_pin.sym} 2460 -750 1 0 {name=l309 sig_type=std_logic lab=sb3}
N 2460 -670 2460 -650 {lab=sb4}
C {devices/lab_pin.sym} 2460 -650 3 0 {name=l311 sig_type=std_logic lab=sb4}
C {sg13g2_pr/rhigh.sym} 2540 -700 0 0 {name=RSB5 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2540 -730 2540 -750 {lab=sb4}
C {devices/lab_pin.sym} 2540 -750 1 0 {name=l314 sig_type=std_logic lab=sb4}
N 2540 -670 2540 -650 {lab=gb}
C {devices/lab_pin.sym} 2540 -650 3 0 {name=l316 sig_type=std_logic lab=gb}
C {sg13g2_pr/rhigh.sym} 2220 -1000 0 0 {name=RDB1 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2220 -1030 2220 -1050 {lab=gb}
C {devices/lab_pin.sym} 2220 -1050 1 0 {name=l319 sig_type=std_logic lab=gb}
N 2220 -970 2220 -950 {lab=db1}
C {devices/lab_pin.sym} 2220 -950 3 0 {name=l321 sig_type=std_logic lab=db1}
C {sg13g2_pr/rhigh.sym} 2300 -1000 0 0 {name=RDB2 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2300 -1030 2300 -1050 {lab=db1}
C {devices/lab_pin.sym} 2300 -1050 1 0 {name=l324 sig_type=std_logic lab=db1}
N 2300 -970 2300 -950 {lab=db2}
C {devices/lab_pin.sym} 2300 -950 3 0 {name=l326 sig_type=std_logic lab=db2}
C {sg13g2_pr/rhigh.sym} 2380 -1000 0 0 {name=RDB3 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2380 -1030 2380 -1050 {lab=db2}
C {devices/lab_pin.sym} 2380 -1050 1 0 {name=l329 sig_type=std_logic lab=db2}
N 2380 -970 2380 -950 {lab=db3}
C {devices/lab_pin.sym} 2380 -950 3 0 {name=l331 sig_type=std_logic lab=db3}
C {sg13g2_pr/rhigh.sym} 2460 -1000 0 0 {name=RDB4 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2460 -1030 2460 -1050 {lab=db3}
C {devices/lab_pin.sym} 2460 -1050 1 0 {name=l334 sig_type=std_logic lab=db3}
N 2460 -970 2460 -950 {lab=db4}
C {devices/lab_pin.sym} 2460 -950 3 0 {name=l336 sig_type=std_logic lab=db4}
C {sg13g2_pr/rhigh.sym} 2540 -1000 0 0 {name=RDB5 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2540 -1030 2540 -1050 {lab=db4}
C {devices/lab_pin.sym} 2540 -1050 1 0 {name=l339 sig_type=std_logic lab=db4}
N 2540 -970 2540 -950 {lab=db5}
C {devices/lab_pin.sym} 2540 -950 3 0 {name=l341 sig_type=std_logic lab=db5}
C {sg13g2_pr/rhigh.sym} 2620 -1000 0 0 {name=RDB6 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2620 -1030 2620 -1050 {lab=db5}
C {devices/lab_pin.sym} 2620 -1050 1 0 {name=l344 sig_type=std_logic lab=db5}
N 2620 -970 2620 -950 {lab=db6}
C {devices/lab_pin.sym} 2620 -950 3 0 {name=l346 sig_type=std_logic lab=db6}
C {sg13g2_pr/rhigh.sym} 2700 -1000 0 0 {name=RDB7 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2700 -1030 2700 -1050 {lab=db6}
C {devices/lab_pin.sym} 2700 -1050 1 0 {name=l349 sig_type=std_logic lab=db6}
N 2700 -970 2700 -950 {lab=db7}
C {devices/lab_pin.sym} 2700 -950 3 0 {name=l351 sig_type=std_logic lab=db7}
C {sg13g2_pr/rhigh.sym} 2780 -1000 0 0 {name=RDB8 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2780 -1030 2780 -1050 {lab=db7}
C {devices/lab_pin.sym} 2780 -1050 1 0 {name=l354 sig_type=std_logic lab=db7}
N 2780 -970 2780 -950 {lab=db8}
C {devices/lab_pin.sym} 2780 -950 3 0 {name=l356 sig_type=std_logic lab=db8}
C {sg13g2_pr/rhigh.sym} 2860 -1000 0 0 {name=RDB9 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2860 -1030 2860 -1050 {lab=db8}
C {devices/lab_pin.sym} 2860 -1050 1 0 {name=l359 sig_type=std_logic lab=db8}
N 2860 -970 2860 -950 {lab=db9}
C {devices/lab_pin.sym} 2860 -950 3 0 {name=l361 sig_type=std_logic lab=db9}
C {sg13g2_pr/rhigh.sym} 2940 -1000 0 0 {name=RDB10 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2940 -1030 2940 -1050 {lab=db9}
C {devices/lab_pin.sym} 2940 -1050 1 0 {name=l364 sig_type=std_logic lab=db9}
N 2940 -970 2940 -950 {lab=db10}
C {devices/lab_pin.sym} 2940 -950 3 0 {name=l366 sig_type=std_logic lab=db10}
C {sg13g2_pr/rhigh.sym} 3020 -1000 0 0 {name=RDB11 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 3020 -1030 3020 -1050 {lab=db10}
C {devices/lab_pin.sym} 3020 -1050 1 0 {name=l369 sig_type=std_logic lab=db10}
N 3020 -970 3020 -950 {lab=db11}
C {devices/lab_pin.sym} 3020 -950 3 0 {name=l371 sig_type=std_logic lab=db11}
C {sg13g2_pr/rhigh.sym} 3100 -1000 0 0 {name=RDB12 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 3100 -1030 3100 -1050 {lab=db11}
C {devices/lab_pin.sym} 3100 -1050 1 0 {name=l374 sig_type=std_logic lab=db11}
N 3100 -970 3100 -950 {lab=vss}
C {devices/lab_pin.sym} 3100 -950 3 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -150 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(sink_w)u)" l="tcleval($gyro(sink_l)u)" ng=tcleval($gyro(sink_ng)) m=1}
N 1920 -180 1920 -200 {lab=tn}
C {devices/lab_pin.sym} 1920 -200 1 0 {name=l379 sig_type=std_logic lab=tn}
N 1880 -150 1860 -150 {lab=vbs}
C {devices/lab_pin.sym} 1860 -150 0 0 {name=l381 sig_type=std_logic lab=vbs}
N 1920 -120 1920 -100 {lab=vss}
C {devices/lab_pin.sym} 1920 -100 3 0 {name=l383 sig_type=std_logic lab=vss}
N 1920 -150 1940 -150 {lab=vss}
C {devices/lab_pin.sym} 1940 -150 0 1 {name=l385 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=CTA model=cap_cmim spiceprefix=X w="tcleval($gyro(ct_side)u)" l="tcleval($gyro(ct_side)u)" m=1
spice_ignore="tcleval([expr $gyro(ct_side) <= 0])"}
N 1100 -180 1100 -200 {lab=tp}
C {devices/lab_pin.sym} 1100 -200 1 0 {name=l388 sig_type=std_logic lab=tp}
N 1100 -120 1100 -100 {lab=tn}
C {devices/lab_pin.sym} 1100 -100 3 0 {name=l390 sig_type=std_logic lab=tn}
C {sg13g2_pr/cap_cmim.sym} 1200 -150 0 0 {name=CTB model=cap_cmim spiceprefix=X w="tcleval($gyro(ct_side)u)" l="tcleval($gyro(ct_side)u)" m=1
spice_ignore="tcleval([expr $gyro(ct_side) <= 0])"}
N 1200 -180 1200 -200 {lab=tn}
C {devices/lab_pin.sym} 1200 -200 1 0 {name=l393 sig_type=std_logic lab=tn}
N 1200 -120 1200 -100 {lab=tp}
C {devices/lab_pin.sym} 1200 -100 3 0 {name=l395 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=MT1 model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(sink_w)u)" l="tcleval($gyro(sink_l)u)" ng=tcleval($gyro(sink_ng)) m=1}
N 1420 -180 1420 -200 {lab=tail}
C {devices/lab_pin.sym} 1420 -200 1 0 {name=l398 sig_type=std_logic lab=tail}
N 1380 -150 1360 -150 {lab=vbn}
C {devices/lab_pin.sym} 1360 -150 0 0 {name=l400 sig_type=std_logic lab=vbn}
N 1420 -120 1420 -100 {lab=vss}
C {devices/lab_pin.sym} 1420 -100 3 0 {name=l402 sig_type=std_logic lab=vss}
N 1420 -150 1440 -150 {lab=vss}
C {devices/lab_pin.sym} 1440 -150 0 1 {name=l404 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -150 0 0 {name=MT2 model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(sink_w)u)" l="tcleval($gyro(sink_l)u)" ng=tcleval($gyro(sink_ng)) m=1}
N 1580 -180 1580 -200 {lab=tail}
C {devices/lab_pin.sym} 1580 -200 1 0 {name=l407 sig_type=std_logic lab=tail}
N 1540 -150 1520 -150 {lab=vbn}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l409 sig_type=std_logic lab=vbn}
N 1580 -120 1580 -100 {lab=vss}
C {devices/lab_pin.sym} 1580 -100 3 0 {name=l411 sig_type=std_logic lab=vss}
N 1580 -150 1600 -150 {lab=vss}
C {devices/lab_pin.sym} 1600 -150 0 1 {name=l413 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 0 -1220 0 0 {name=p8 lab=por}
N 0 -1220 40 -1220 {lab=por}
C {devices/lab_pin.sym} 40 -1220 0 1 {name=lq1 sig_type=std_logic lab=por}
C {devices/ipin.sym} 0 -1180 0 0 {name=p9 lab=porb}
N 0 -1180 40 -1180 {lab=porb}
C {devices/lab_pin.sym} 40 -1180 0 1 {name=lq2 sig_type=std_logic lab=porb}
C {devices/ipin.sym} 0 -1140 0 0 {name=p10 lab=clamp}
N 0 -1140 40 -1140 {lab=clamp}
C {devices/lab_pin.sym} 40 -1140 0 1 {name=lq3 sig_type=std_logic lab=clamp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1400 0 0 {name=SBA model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(pre_b_w)u)" l="tcleval($gyro(pre_b_l)u)" ng=1 m=1}
N 220 -1430 220 -1450 {lab=vbq1}
C {devices/lab_pin.sym} 220 -1450 1 0 {name=lq4 sig_type=std_logic lab=vbq1}
N 180 -1400 160 -1400 {lab=porb}
C {devices/lab_pin.sym} 160 -1400 0 0 {name=lq5 sig_type=std_logic lab=porb}
N 220 -1370 220 -1350 {lab=ba}
C {devices/lab_pin.sym} 220 -1350 3 0 {name=lq6 sig_type=std_logic lab=ba}
N 220 -1400 240 -1400 {lab=vdd}
C {devices/lab_pin.sym} 240 -1400 0 1 {name=lq7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1400 0 0 {name=SBB model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(pre_b_w)u)" l="tcleval($gyro(pre_b_l)u)" ng=1 m=1}
N 420 -1430 420 -1450 {lab=vbq1}
C {devices/lab_pin.sym} 420 -1450 1 0 {name=lq8 sig_type=std_logic lab=vbq1}
N 380 -1400 360 -1400 {lab=porb}
C {devices/lab_pin.sym} 360 -1400 0 0 {name=lq9 sig_type=std_logic lab=porb}
N 420 -1370 420 -1350 {lab=bb}
C {devices/lab_pin.sym} 420 -1350 3 0 {name=lq10 sig_type=std_logic lab=bb}
N 420 -1400 440 -1400 {lab=vdd}
C {devices/lab_pin.sym} 440 -1400 0 1 {name=lq11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1400 0 0 {name=SYA model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(pre_y_w)u)" l="tcleval($gyro(pre_y_l)u)" ng=1 m=1}
N 620 -1430 620 -1450 {lab=vbq2}
C {devices/lab_pin.sym} 620 -1450 1 0 {name=lq12 sig_type=std_logic lab=vbq2}
N 580 -1400 560 -1400 {lab=porb}
C {devices/lab_pin.sym} 560 -1400 0 0 {name=lq13 sig_type=std_logic lab=porb}
N 620 -1370 620 -1350 {lab=ya}
C {devices/lab_pin.sym} 620 -1350 3 0 {name=lq14 sig_type=std_logic lab=ya}
N 620 -1400 640 -1400 {lab=vdd}
C {devices/lab_pin.sym} 640 -1400 0 1 {name=lq15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1400 0 0 {name=SYB model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(pre_y_w)u)" l="tcleval($gyro(pre_y_l)u)" ng=1 m=1}
N 820 -1430 820 -1450 {lab=vbq2}
C {devices/lab_pin.sym} 820 -1450 1 0 {name=lq16 sig_type=std_logic lab=vbq2}
N 780 -1400 760 -1400 {lab=porb}
C {devices/lab_pin.sym} 760 -1400 0 0 {name=lq17 sig_type=std_logic lab=porb}
N 820 -1370 820 -1350 {lab=yb}
C {devices/lab_pin.sym} 820 -1350 3 0 {name=lq18 sig_type=std_logic lab=yb}
N 820 -1400 840 -1400 {lab=vdd}
C {devices/lab_pin.sym} 840 -1400 0 1 {name=lq19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1400 0 0 {name=SGA model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(pre_g_w)u)" l="tcleval($gyro(pre_g_l)u)" ng=1 m=1}
N 1020 -1430 1020 -1450 {lab=ga}
C {devices/lab_pin.sym} 1020 -1450 1 0 {name=lq20 sig_type=std_logic lab=ga}
N 980 -1400 960 -1400 {lab=por}
C {devices/lab_pin.sym} 960 -1400 0 0 {name=lq21 sig_type=std_logic lab=por}
N 1020 -1370 1020 -1350 {lab=xa}
C {devices/lab_pin.sym} 1020 -1350 3 0 {name=lq22 sig_type=std_logic lab=xa}
N 1020 -1400 1040 -1400 {lab=vss}
C {devices/lab_pin.sym} 1040 -1400 0 1 {name=lq23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1400 0 0 {name=SGB model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(pre_g_w)u)" l="tcleval($gyro(pre_g_l)u)" ng=1 m=1}
N 1220 -1430 1220 -1450 {lab=gb}
C {devices/lab_pin.sym} 1220 -1450 1 0 {name=lq24 sig_type=std_logic lab=gb}
N 1180 -1400 1160 -1400 {lab=por}
C {devices/lab_pin.sym} 1160 -1400 0 0 {name=lq25 sig_type=std_logic lab=por}
N 1220 -1370 1220 -1350 {lab=xb}
C {devices/lab_pin.sym} 1220 -1350 3 0 {name=lq26 sig_type=std_logic lab=xb}
N 1220 -1400 1240 -1400 {lab=vss}
C {devices/lab_pin.sym} 1240 -1400 0 1 {name=lq27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1400 0 0 {name=SCA model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(pre_c_w)u)" l="tcleval($gyro(pre_g_l)u)" ng=1 m=1}
N 1420 -1430 1420 -1450 {lab=ga}
C {devices/lab_pin.sym} 1420 -1450 1 0 {name=lq28 sig_type=std_logic lab=ga}
N 1380 -1400 1360 -1400 {lab=clamp}
C {devices/lab_pin.sym} 1360 -1400 0 0 {name=lq29 sig_type=std_logic lab=clamp}
N 1420 -1370 1420 -1350 {lab=vss}
C {devices/lab_pin.sym} 1420 -1350 3 0 {name=lq30 sig_type=std_logic lab=vss}
N 1420 -1400 1440 -1400 {lab=vss}
C {devices/lab_pin.sym} 1440 -1400 0 1 {name=lq31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1400 0 0 {name=SCB model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(pre_c_w)u)" l="tcleval($gyro(pre_g_l)u)" ng=1 m=1}
N 1620 -1430 1620 -1450 {lab=gb}
C {devices/lab_pin.sym} 1620 -1450 1 0 {name=lq32 sig_type=std_logic lab=gb}
N 1580 -1400 1560 -1400 {lab=clamp}
C {devices/lab_pin.sym} 1560 -1400 0 0 {name=lq33 sig_type=std_logic lab=clamp}
N 1620 -1370 1620 -1350 {lab=vss}
C {devices/lab_pin.sym} 1620 -1350 3 0 {name=lq34 sig_type=std_logic lab=vss}
N 1620 -1400 1640 -1400 {lab=vss}
C {devices/lab_pin.sym} 1640 -1400 0 1 {name=lq35 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -300 -1100 0 0 {name=p11 lab=vbs}
N -300 -1100 -260 -1100 {lab=vbs}
C {devices/lab_pin.sym} -260 -1100 0 1 {name=lv1 sig_type=std_logic lab=vbs}
C {sg13g2_pr/rppd.sym} 200 -1650 0 0 {name=REA model=rppd body=vss spiceprefix=X w="tcleval($gyro(re_w)u)" l="tcleval($gyro(re_l)u)" m=1 b=0}
N 200 -1680 200 -1700 {lab=ea}
C {devices/lab_pin.sym} 200 -1700 1 0 {name=lv2 sig_type=std_logic lab=ea}
N 200 -1620 200 -1600 {lab=tp}
C {devices/lab_pin.sym} 200 -1600 3 0 {name=lv3 sig_type=std_logic lab=tp}
C {sg13g2_pr/rppd.sym} 400 -1650 0 0 {name=REB model=rppd body=vss spiceprefix=X w="tcleval($gyro(re_w)u)" l="tcleval($gyro(re_l)u)" m=1 b=0}
N 400 -1680 400 -1700 {lab=eb}
C {devices/lab_pin.sym} 400 -1700 1 0 {name=lv5 sig_type=std_logic lab=eb}
N 400 -1620 400 -1600 {lab=tn}
C {devices/lab_pin.sym} 400 -1600 3 0 {name=lv6 sig_type=std_logic lab=tn}
