v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gyro_bias} 0 -1600 0 0 0.8 0.8 {}
C {devices/iopin.sym} 0 -1500 0 0 {name=p1 lab=vdd}
N 0 -1500 40 -1500 {lab=vdd}
C {devices/lab_pin.sym} 40 -1500 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 0 -1460 0 0 {name=p2 lab=vss}
N 0 -1460 40 -1460 {lab=vss}
C {devices/lab_pin.sym} 40 -1460 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 0 -1420 0 0 {name=p3 lab=trim0}
N 0 -1420 40 -1420 {lab=trim0}
C {devices/lab_pin.sym} 40 -1420 0 1 {name=l3 sig_type=std_logic lab=trim0}
C {devices/ipin.sym} 0 -1380 0 0 {name=p4 lab=trim1}
N 0 -1380 40 -1380 {lab=trim1}
C {devices/lab_pin.sym} 40 -1380 0 1 {name=l4 sig_type=std_logic lab=trim1}
C {devices/ipin.sym} 0 -1340 0 0 {name=p5 lab=trim2}
N 0 -1340 40 -1340 {lab=trim2}
C {devices/lab_pin.sym} 40 -1340 0 1 {name=l5 sig_type=std_logic lab=trim2}
C {devices/opin.sym} 0 -1300 0 0 {name=p6 lab=vbn}
N 0 -1300 40 -1300 {lab=vbn}
C {devices/lab_pin.sym} 40 -1300 0 1 {name=l6 sig_type=std_logic lab=vbn}
C {devices/opin.sym} 0 -1260 0 0 {name=p7 lab=vbq1}
N 0 -1260 40 -1260 {lab=vbq1}
C {devices/lab_pin.sym} 40 -1260 0 1 {name=l7 sig_type=std_logic lab=vbq1}
C {devices/opin.sym} 0 -1220 0 0 {name=p8 lab=vbnb}
N 0 -1220 40 -1220 {lab=vbnb}
C {devices/lab_pin.sym} 40 -1220 0 1 {name=l8 sig_type=std_logic lab=vbnb}
C {devices/opin.sym} 0 -1180 0 0 {name=p9 lab=por}
N 0 -1180 40 -1180 {lab=por}
C {devices/lab_pin.sym} 40 -1180 0 1 {name=l9 sig_type=std_logic lab=por}
C {devices/opin.sym} 0 -1140 0 0 {name=p10 lab=porb}
N 0 -1140 40 -1140 {lab=porb}
C {devices/lab_pin.sym} 40 -1140 0 1 {name=l10 sig_type=std_logic lab=porb}
C {devices/opin.sym} 0 -1100 0 0 {name=p11 lab=clamp}
N 0 -1100 40 -1100 {lab=clamp}
C {devices/lab_pin.sym} 40 -1100 0 1 {name=l11 sig_type=std_logic lab=clamp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1100 0 0 {name=MR1 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(ref_p_w)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(ref_p_w)/8.0))])" m=1}
N 220 -1130 220 -1150 {lab=vdd}
C {devices/lab_pin.sym} 220 -1150 1 0 {name=l12 sig_type=std_logic lab=vdd}
N 180 -1100 160 -1100 {lab=vpr}
C {devices/lab_pin.sym} 160 -1100 0 0 {name=l13 sig_type=std_logic lab=vpr}
N 220 -1070 220 -1050 {lab=ra}
C {devices/lab_pin.sym} 220 -1050 3 0 {name=l14 sig_type=std_logic lab=ra}
N 220 -1100 240 -1100 {lab=vdd}
C {devices/lab_pin.sym} 240 -1100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1100 0 0 {name=MR2 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(ref_p_w)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(ref_p_w)/8.0))])" m=1}
N 420 -1130 420 -1150 {lab=vdd}
C {devices/lab_pin.sym} 420 -1150 1 0 {name=l16 sig_type=std_logic lab=vdd}
N 380 -1100 360 -1100 {lab=vpr}
C {devices/lab_pin.sym} 360 -1100 0 0 {name=l17 sig_type=std_logic lab=vpr}
N 420 -1070 420 -1050 {lab=rb}
C {devices/lab_pin.sym} 420 -1050 3 0 {name=l18 sig_type=std_logic lab=rb}
N 420 -1100 440 -1100 {lab=vdd}
C {devices/lab_pin.sym} 440 -1100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 600 -1100 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
N 620 -1130 620 -1150 {lab=ra}
C {devices/lab_pin.sym} 620 -1150 1 0 {name=l20 sig_type=std_logic lab=ra}
N 580 -1100 560 -1100 {lab=ra}
C {devices/lab_pin.sym} 560 -1100 0 0 {name=l21 sig_type=std_logic lab=ra}
N 620 -1070 620 -1050 {lab=vss}
C {devices/lab_pin.sym} 620 -1050 3 0 {name=l22 sig_type=std_logic lab=vss}
N 620 -1100 640 -1100 {lab=vss}
C {devices/lab_pin.sym} 640 -1100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 -1100 0 0 {name=RR2A model=rppd body=vss spiceprefix=X w="tcleval($gyro(ref_r_w)u)" l="tcleval($gyro(ref_r2_l)u)" m=1 b=0}
N 800 -1130 800 -1150 {lab=ra}
C {devices/lab_pin.sym} 800 -1150 1 0 {name=l24 sig_type=std_logic lab=ra}
N 800 -1070 800 -1050 {lab=vss}
C {devices/lab_pin.sym} 800 -1050 3 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -1100 0 0 {name=RR1 model=rppd body=vss spiceprefix=X w="tcleval($gyro(ref_r_w)u)" l="tcleval($gyro(ref_r1_l)u)" m=1 b=0}
N 1000 -1130 1000 -1150 {lab=rb}
C {devices/lab_pin.sym} 1000 -1150 1 0 {name=l26 sig_type=std_logic lab=rb}
N 1000 -1070 1000 -1050 {lab=rc}
C {devices/lab_pin.sym} 1000 -1050 3 0 {name=l27 sig_type=std_logic lab=rc}
C {sg13g2_pr/npn13G2.sym} 1200 -1100 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx="tcleval($gyro(ref_nx))"}
N 1220 -1130 1220 -1150 {lab=rc}
C {devices/lab_pin.sym} 1220 -1150 1 0 {name=l28 sig_type=std_logic lab=rc}
N 1180 -1100 1160 -1100 {lab=rc}
C {devices/lab_pin.sym} 1160 -1100 0 0 {name=l29 sig_type=std_logic lab=rc}
N 1220 -1070 1220 -1050 {lab=vss}
C {devices/lab_pin.sym} 1220 -1050 3 0 {name=l30 sig_type=std_logic lab=vss}
N 1220 -1100 1240 -1100 {lab=vss}
C {devices/lab_pin.sym} 1240 -1100 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1400 -1100 0 0 {name=RR2B model=rppd body=vss spiceprefix=X w="tcleval($gyro(ref_r_w)u)" l="tcleval($gyro(ref_r2_l)u)" m=1 b=0}
N 1400 -1130 1400 -1150 {lab=rb}
C {devices/lab_pin.sym} 1400 -1150 1 0 {name=l32 sig_type=std_logic lab=rb}
N 1400 -1070 1400 -1050 {lab=vss}
C {devices/lab_pin.sym} 1400 -1050 3 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1100 0 0 {name=MA1 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
N 1620 -1130 1620 -1150 {lab=vpr}
C {devices/lab_pin.sym} 1620 -1150 1 0 {name=l34 sig_type=std_logic lab=vpr}
N 1580 -1100 1560 -1100 {lab=ra}
C {devices/lab_pin.sym} 1560 -1100 0 0 {name=l35 sig_type=std_logic lab=ra}
N 1620 -1070 1620 -1050 {lab=rt}
C {devices/lab_pin.sym} 1620 -1050 3 0 {name=l36 sig_type=std_logic lab=rt}
N 1620 -1100 1640 -1100 {lab=vss}
C {devices/lab_pin.sym} 1640 -1100 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1100 0 0 {name=MA2 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
N 1820 -1130 1820 -1150 {lab=rd}
C {devices/lab_pin.sym} 1820 -1150 1 0 {name=l38 sig_type=std_logic lab=rd}
N 1780 -1100 1760 -1100 {lab=rb}
C {devices/lab_pin.sym} 1760 -1100 0 0 {name=l39 sig_type=std_logic lab=rb}
N 1820 -1070 1820 -1050 {lab=rt}
C {devices/lab_pin.sym} 1820 -1050 3 0 {name=l40 sig_type=std_logic lab=rt}
N 1820 -1100 1840 -1100 {lab=vss}
C {devices/lab_pin.sym} 1840 -1100 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1100 0 0 {name=MA3 model=sg13_lv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
N 2020 -1130 2020 -1150 {lab=vdd}
C {devices/lab_pin.sym} 2020 -1150 1 0 {name=l42 sig_type=std_logic lab=vdd}
N 1980 -1100 1960 -1100 {lab=rd}
C {devices/lab_pin.sym} 1960 -1100 0 0 {name=l43 sig_type=std_logic lab=rd}
N 2020 -1070 2020 -1050 {lab=vpr}
C {devices/lab_pin.sym} 2020 -1050 3 0 {name=l44 sig_type=std_logic lab=vpr}
N 2020 -1100 2040 -1100 {lab=vdd}
C {devices/lab_pin.sym} 2040 -1100 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1100 0 0 {name=MA4 model=sg13_lv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
N 2220 -1130 2220 -1150 {lab=vdd}
C {devices/lab_pin.sym} 2220 -1150 1 0 {name=l46 sig_type=std_logic lab=vdd}
N 2180 -1100 2160 -1100 {lab=rd}
C {devices/lab_pin.sym} 2160 -1100 0 0 {name=l47 sig_type=std_logic lab=rd}
N 2220 -1070 2220 -1050 {lab=rd}
C {devices/lab_pin.sym} 2220 -1050 3 0 {name=l48 sig_type=std_logic lab=rd}
N 2220 -1100 2240 -1100 {lab=vdd}
C {devices/lab_pin.sym} 2240 -1100 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1100 0 0 {name=MA5 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
N 2420 -1130 2420 -1150 {lab=rt}
C {devices/lab_pin.sym} 2420 -1150 1 0 {name=l50 sig_type=std_logic lab=rt}
N 2380 -1100 2360 -1100 {lab=rn}
C {devices/lab_pin.sym} 2360 -1100 0 0 {name=l51 sig_type=std_logic lab=rn}
N 2420 -1070 2420 -1050 {lab=vss}
C {devices/lab_pin.sym} 2420 -1050 3 0 {name=l52 sig_type=std_logic lab=vss}
N 2420 -1100 2440 -1100 {lab=vss}
C {devices/lab_pin.sym} 2440 -1100 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -850 0 0 {name=MA6 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
N 220 -880 220 -900 {lab=rn}
C {devices/lab_pin.sym} 220 -900 1 0 {name=l54 sig_type=std_logic lab=rn}
N 180 -850 160 -850 {lab=rn}
C {devices/lab_pin.sym} 160 -850 0 0 {name=l55 sig_type=std_logic lab=rn}
N 220 -820 220 -800 {lab=vss}
C {devices/lab_pin.sym} 220 -800 3 0 {name=l56 sig_type=std_logic lab=vss}
N 220 -850 240 -850 {lab=vss}
C {devices/lab_pin.sym} 240 -850 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 400 -850 0 0 {name=RA8 model=rhigh body=vss spiceprefix=X w=0.5u l=10u m=1 b=0}
N 400 -880 400 -900 {lab=vdd}
C {devices/lab_pin.sym} 400 -900 1 0 {name=l58 sig_type=std_logic lab=vdd}
N 400 -820 400 -800 {lab=rn}
C {devices/lab_pin.sym} 400 -800 3 0 {name=l59 sig_type=std_logic lab=rn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -850 0 0 {name=MC1 model=sg13_lv_pmos spiceprefix=X w=8u l=4u ng=1 m=1}
N 620 -880 620 -900 {lab=vdd}
C {devices/lab_pin.sym} 620 -900 1 0 {name=l60 sig_type=std_logic lab=vdd}
N 580 -850 560 -850 {lab=vpr}
C {devices/lab_pin.sym} 560 -850 0 0 {name=l61 sig_type=std_logic lab=vpr}
N 620 -820 620 -800 {lab=vdd}
C {devices/lab_pin.sym} 620 -800 3 0 {name=l62 sig_type=std_logic lab=vdd}
N 620 -850 640 -850 {lab=vdd}
C {devices/lab_pin.sym} 640 -850 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -850 0 0 {name=MS1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
N 820 -880 820 -900 {lab=vpr}
C {devices/lab_pin.sym} 820 -900 1 0 {name=l64 sig_type=std_logic lab=vpr}
N 780 -850 760 -850 {lab=rs}
C {devices/lab_pin.sym} 760 -850 0 0 {name=l65 sig_type=std_logic lab=rs}
N 820 -820 820 -800 {lab=vss}
C {devices/lab_pin.sym} 820 -800 3 0 {name=l66 sig_type=std_logic lab=vss}
N 820 -850 840 -850 {lab=vss}
C {devices/lab_pin.sym} 840 -850 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -850 0 0 {name=MS2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
N 1020 -880 1020 -900 {lab=vdd}
C {devices/lab_pin.sym} 1020 -900 1 0 {name=l68 sig_type=std_logic lab=vdd}
N 980 -850 960 -850 {lab=vss}
C {devices/lab_pin.sym} 960 -850 0 0 {name=l69 sig_type=std_logic lab=vss}
N 1020 -820 1020 -800 {lab=rs}
C {devices/lab_pin.sym} 1020 -800 3 0 {name=l70 sig_type=std_logic lab=rs}
N 1020 -850 1040 -850 {lab=vdd}
C {devices/lab_pin.sym} 1040 -850 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -850 0 0 {name=MS3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
N 1220 -880 1220 -900 {lab=rs}
C {devices/lab_pin.sym} 1220 -900 1 0 {name=l72 sig_type=std_logic lab=rs}
N 1180 -850 1160 -850 {lab=rb}
C {devices/lab_pin.sym} 1160 -850 0 0 {name=l73 sig_type=std_logic lab=rb}
N 1220 -820 1220 -800 {lab=vss}
C {devices/lab_pin.sym} 1220 -800 3 0 {name=l74 sig_type=std_logic lab=vss}
N 1220 -850 1240 -850 {lab=vss}
C {devices/lab_pin.sym} 1240 -850 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -850 0 0 {name=MI0P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 1420 -880 1420 -900 {lab=vdd}
C {devices/lab_pin.sym} 1420 -900 1 0 {name=l76 sig_type=std_logic lab=vdd}
N 1380 -850 1360 -850 {lab=trim0}
C {devices/lab_pin.sym} 1360 -850 0 0 {name=l77 sig_type=std_logic lab=trim0}
N 1420 -820 1420 -800 {lab=tb0}
C {devices/lab_pin.sym} 1420 -800 3 0 {name=l78 sig_type=std_logic lab=tb0}
N 1420 -850 1440 -850 {lab=vdd}
C {devices/lab_pin.sym} 1440 -850 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -850 0 0 {name=MI0N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 1620 -880 1620 -900 {lab=tb0}
C {devices/lab_pin.sym} 1620 -900 1 0 {name=l80 sig_type=std_logic lab=tb0}
N 1580 -850 1560 -850 {lab=trim0}
C {devices/lab_pin.sym} 1560 -850 0 0 {name=l81 sig_type=std_logic lab=trim0}
N 1620 -820 1620 -800 {lab=vss}
C {devices/lab_pin.sym} 1620 -800 3 0 {name=l82 sig_type=std_logic lab=vss}
N 1620 -850 1640 -850 {lab=vss}
C {devices/lab_pin.sym} 1640 -850 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -850 0 0 {name=MI1P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 1820 -880 1820 -900 {lab=vdd}
C {devices/lab_pin.sym} 1820 -900 1 0 {name=l84 sig_type=std_logic lab=vdd}
N 1780 -850 1760 -850 {lab=trim1}
C {devices/lab_pin.sym} 1760 -850 0 0 {name=l85 sig_type=std_logic lab=trim1}
N 1820 -820 1820 -800 {lab=tb1}
C {devices/lab_pin.sym} 1820 -800 3 0 {name=l86 sig_type=std_logic lab=tb1}
N 1820 -850 1840 -850 {lab=vdd}
C {devices/lab_pin.sym} 1840 -850 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -850 0 0 {name=MI1N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 2020 -880 2020 -900 {lab=tb1}
C {devices/lab_pin.sym} 2020 -900 1 0 {name=l88 sig_type=std_logic lab=tb1}
N 1980 -850 1960 -850 {lab=trim1}
C {devices/lab_pin.sym} 1960 -850 0 0 {name=l89 sig_type=std_logic lab=trim1}
N 2020 -820 2020 -800 {lab=vss}
C {devices/lab_pin.sym} 2020 -800 3 0 {name=l90 sig_type=std_logic lab=vss}
N 2020 -850 2040 -850 {lab=vss}
C {devices/lab_pin.sym} 2040 -850 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -850 0 0 {name=MI2P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 2220 -880 2220 -900 {lab=vdd}
C {devices/lab_pin.sym} 2220 -900 1 0 {name=l92 sig_type=std_logic lab=vdd}
N 2180 -850 2160 -850 {lab=trim2}
C {devices/lab_pin.sym} 2160 -850 0 0 {name=l93 sig_type=std_logic lab=trim2}
N 2220 -820 2220 -800 {lab=tb2}
C {devices/lab_pin.sym} 2220 -800 3 0 {name=l94 sig_type=std_logic lab=tb2}
N 2220 -850 2240 -850 {lab=vdd}
C {devices/lab_pin.sym} 2240 -850 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -850 0 0 {name=MI2N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 2420 -880 2420 -900 {lab=tb2}
C {devices/lab_pin.sym} 2420 -900 1 0 {name=l96 sig_type=std_logic lab=tb2}
N 2380 -850 2360 -850 {lab=trim2}
C {devices/lab_pin.sym} 2360 -850 0 0 {name=l97 sig_type=std_logic lab=trim2}
N 2420 -820 2420 -800 {lab=vss}
C {devices/lab_pin.sym} 2420 -800 3 0 {name=l98 sig_type=std_logic lab=vss}
N 2420 -850 2440 -850 {lab=vss}
C {devices/lab_pin.sym} 2440 -850 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MK0 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(trim_w0)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(trim_w0)/8.0))])" m=1}
N 220 -630 220 -650 {lab=vdd}
C {devices/lab_pin.sym} 220 -650 1 0 {name=l100 sig_type=std_logic lab=vdd}
N 180 -600 160 -600 {lab=vpr}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l101 sig_type=std_logic lab=vpr}
N 220 -570 220 -550 {lab=vbn}
C {devices/lab_pin.sym} 220 -550 3 0 {name=l102 sig_type=std_logic lab=vbn}
N 220 -600 240 -600 {lab=vdd}
C {devices/lab_pin.sym} 240 -600 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MK1 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(trim_w1)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(trim_w1)/8.0))])" m=1}
N 420 -630 420 -650 {lab=vdd}
C {devices/lab_pin.sym} 420 -650 1 0 {name=l104 sig_type=std_logic lab=vdd}
N 380 -600 360 -600 {lab=vpr}
C {devices/lab_pin.sym} 360 -600 0 0 {name=l105 sig_type=std_logic lab=vpr}
N 420 -570 420 -550 {lab=k1}
C {devices/lab_pin.sym} 420 -550 3 0 {name=l106 sig_type=std_logic lab=k1}
N 420 -600 440 -600 {lab=vdd}
C {devices/lab_pin.sym} 440 -600 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MT1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
N 620 -630 620 -650 {lab=k1}
C {devices/lab_pin.sym} 620 -650 1 0 {name=l108 sig_type=std_logic lab=k1}
N 580 -600 560 -600 {lab=tb0}
C {devices/lab_pin.sym} 560 -600 0 0 {name=l109 sig_type=std_logic lab=tb0}
N 620 -570 620 -550 {lab=vbn}
C {devices/lab_pin.sym} 620 -550 3 0 {name=l110 sig_type=std_logic lab=vbn}
N 620 -600 640 -600 {lab=vdd}
C {devices/lab_pin.sym} 640 -600 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MK2 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(trim_w2)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(trim_w2)/8.0))])" m=1}
N 820 -630 820 -650 {lab=vdd}
C {devices/lab_pin.sym} 820 -650 1 0 {name=l112 sig_type=std_logic lab=vdd}
N 780 -600 760 -600 {lab=vpr}
C {devices/lab_pin.sym} 760 -600 0 0 {name=l113 sig_type=std_logic lab=vpr}
N 820 -570 820 -550 {lab=k2}
C {devices/lab_pin.sym} 820 -550 3 0 {name=l114 sig_type=std_logic lab=k2}
N 820 -600 840 -600 {lab=vdd}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MT2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
N 1020 -630 1020 -650 {lab=k2}
C {devices/lab_pin.sym} 1020 -650 1 0 {name=l116 sig_type=std_logic lab=k2}
N 980 -600 960 -600 {lab=tb1}
C {devices/lab_pin.sym} 960 -600 0 0 {name=l117 sig_type=std_logic lab=tb1}
N 1020 -570 1020 -550 {lab=vbn}
C {devices/lab_pin.sym} 1020 -550 3 0 {name=l118 sig_type=std_logic lab=vbn}
N 1020 -600 1040 -600 {lab=vdd}
C {devices/lab_pin.sym} 1040 -600 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MK4 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(trim_w4)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(trim_w4)/8.0))])" m=1}
N 1220 -630 1220 -650 {lab=vdd}
C {devices/lab_pin.sym} 1220 -650 1 0 {name=l120 sig_type=std_logic lab=vdd}
N 1180 -600 1160 -600 {lab=vpr}
C {devices/lab_pin.sym} 1160 -600 0 0 {name=l121 sig_type=std_logic lab=vpr}
N 1220 -570 1220 -550 {lab=k4}
C {devices/lab_pin.sym} 1220 -550 3 0 {name=l122 sig_type=std_logic lab=k4}
N 1220 -600 1240 -600 {lab=vdd}
C {devices/lab_pin.sym} 1240 -600 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MT4 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
N 1420 -630 1420 -650 {lab=k4}
C {devices/lab_pin.sym} 1420 -650 1 0 {name=l124 sig_type=std_logic lab=k4}
N 1380 -600 1360 -600 {lab=tb2}
C {devices/lab_pin.sym} 1360 -600 0 0 {name=l125 sig_type=std_logic lab=tb2}
N 1420 -570 1420 -550 {lab=vbn}
C {devices/lab_pin.sym} 1420 -550 3 0 {name=l126 sig_type=std_logic lab=vbn}
N 1420 -600 1440 -600 {lab=vdd}
C {devices/lab_pin.sym} 1440 -600 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(vbn_w)u)" l="tcleval($gyro(sink_l)u)" ng="tcleval($gyro(vbn_ng))" m=1}
N 1620 -630 1620 -650 {lab=vbn}
C {devices/lab_pin.sym} 1620 -650 1 0 {name=l128 sig_type=std_logic lab=vbn}
N 1580 -600 1560 -600 {lab=vbn}
C {devices/lab_pin.sym} 1560 -600 0 0 {name=l129 sig_type=std_logic lab=vbn}
N 1620 -570 1620 -550 {lab=vss}
C {devices/lab_pin.sym} 1620 -550 3 0 {name=l130 sig_type=std_logic lab=vss}
N 1620 -600 1640 -600 {lab=vss}
C {devices/lab_pin.sym} 1640 -600 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MQ1 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(rep_p_w)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(rep_p_w)/8.0))])" m=1}
N 1820 -630 1820 -650 {lab=vdd}
C {devices/lab_pin.sym} 1820 -650 1 0 {name=l132 sig_type=std_logic lab=vdd}
N 1780 -600 1760 -600 {lab=vpr}
C {devices/lab_pin.sym} 1760 -600 0 0 {name=l133 sig_type=std_logic lab=vpr}
N 1820 -570 1820 -550 {lab=vr}
C {devices/lab_pin.sym} 1820 -550 3 0 {name=l134 sig_type=std_logic lab=vr}
N 1820 -600 1840 -600 {lab=vdd}
C {devices/lab_pin.sym} 1840 -600 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 2000 -600 0 0 {name=QQ1 model=npn13G2 spiceprefix=X Nx=1}
N 2020 -630 2020 -650 {lab=vr}
C {devices/lab_pin.sym} 2020 -650 1 0 {name=l136 sig_type=std_logic lab=vr}
N 1980 -600 1960 -600 {lab=vr}
C {devices/lab_pin.sym} 1960 -600 0 0 {name=l137 sig_type=std_logic lab=vr}
N 2020 -570 2020 -550 {lab=e1}
C {devices/lab_pin.sym} 2020 -550 3 0 {name=l138 sig_type=std_logic lab=e1}
N 2020 -600 2040 -600 {lab=vss}
C {devices/lab_pin.sym} 2040 -600 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2200 -600 0 0 {name=RE1 model=rppd body=vss spiceprefix=X w="tcleval($gyro(ref_r_w)u)" l="tcleval($gyro(re1_l)u)" m=1 b=0}
N 2200 -630 2200 -650 {lab=e1}
C {devices/lab_pin.sym} 2200 -650 1 0 {name=l140 sig_type=std_logic lab=e1}
N 2200 -570 2200 -550 {lab=vss}
C {devices/lab_pin.sym} 2200 -550 3 0 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MQ2 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(fvf_w)u)" l="tcleval($gyro(fvf_l)u)" ng="tcleval([expr int(ceil($gyro(fvf_w)/8.0))])" m=1}
N 2420 -630 2420 -650 {lab=vr}
C {devices/lab_pin.sym} 2420 -650 1 0 {name=l142 sig_type=std_logic lab=vr}
N 2380 -600 2360 -600 {lab=vf}
C {devices/lab_pin.sym} 2360 -600 0 0 {name=l143 sig_type=std_logic lab=vf}
N 2420 -570 2420 -550 {lab=vf}
C {devices/lab_pin.sym} 2420 -550 3 0 {name=l144 sig_type=std_logic lab=vf}
N 2420 -600 2440 -600 {lab=vr}
C {devices/lab_pin.sym} 2440 -600 0 1 {name=l145 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -350 0 0 {name=MQ3 model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(fvf_sink_w)u)" l="tcleval($gyro(buf_sink_l)u)" ng="tcleval([expr int(ceil($gyro(fvf_sink_w)/8.0))])" m=1}
N 220 -380 220 -400 {lab=vf}
C {devices/lab_pin.sym} 220 -400 1 0 {name=l146 sig_type=std_logic lab=vf}
N 180 -350 160 -350 {lab=vbnb}
C {devices/lab_pin.sym} 160 -350 0 0 {name=l147 sig_type=std_logic lab=vbnb}
N 220 -320 220 -300 {lab=vss}
C {devices/lab_pin.sym} 220 -300 3 0 {name=l148 sig_type=std_logic lab=vss}
N 220 -350 240 -350 {lab=vss}
C {devices/lab_pin.sym} 240 -350 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=MQ4 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(fvf_w)u)" l="tcleval($gyro(fvf_l)u)" ng="tcleval([expr int(ceil($gyro(fvf_w)/8.0))])" m=1}
N 420 -380 420 -400 {lab=vbq1}
C {devices/lab_pin.sym} 420 -400 1 0 {name=l150 sig_type=std_logic lab=vbq1}
N 380 -350 360 -350 {lab=vf}
C {devices/lab_pin.sym} 360 -350 0 0 {name=l151 sig_type=std_logic lab=vf}
N 420 -320 420 -300 {lab=fd}
C {devices/lab_pin.sym} 420 -300 3 0 {name=l152 sig_type=std_logic lab=fd}
N 420 -350 440 -350 {lab=vbq1}
C {devices/lab_pin.sym} 440 -350 0 1 {name=l153 sig_type=std_logic lab=vbq1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=MQ5 model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(fvf_sink_w)u)" l="tcleval($gyro(buf_sink_l)u)" ng="tcleval([expr int(ceil($gyro(fvf_sink_w)/8.0))])" m=1}
N 620 -380 620 -400 {lab=fd}
C {devices/lab_pin.sym} 620 -400 1 0 {name=l154 sig_type=std_logic lab=fd}
N 580 -350 560 -350 {lab=vbnb}
C {devices/lab_pin.sym} 560 -350 0 0 {name=l155 sig_type=std_logic lab=vbnb}
N 620 -320 620 -300 {lab=vss}
C {devices/lab_pin.sym} 620 -300 3 0 {name=l156 sig_type=std_logic lab=vss}
N 620 -350 640 -350 {lab=vss}
C {devices/lab_pin.sym} 640 -350 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -350 0 0 {name=MQ6 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(fvf_pull_w)u)" l="tcleval($gyro(fvf_pull_l)u)" ng="tcleval([expr int(ceil($gyro(fvf_pull_w)/8.0))])" m=1}
N 820 -380 820 -400 {lab=vdd}
C {devices/lab_pin.sym} 820 -400 1 0 {name=l158 sig_type=std_logic lab=vdd}
N 780 -350 760 -350 {lab=fd}
C {devices/lab_pin.sym} 760 -350 0 0 {name=l159 sig_type=std_logic lab=fd}
N 820 -320 820 -300 {lab=vbq1}
C {devices/lab_pin.sym} 820 -300 3 0 {name=l160 sig_type=std_logic lab=vbq1}
N 820 -350 840 -350 {lab=vdd}
C {devices/lab_pin.sym} 840 -350 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -350 0 0 {name=MB1 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(buf_bias_p_w)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(buf_bias_p_w)/8.0))])" m=1}
N 1020 -380 1020 -400 {lab=vdd}
C {devices/lab_pin.sym} 1020 -400 1 0 {name=l162 sig_type=std_logic lab=vdd}
N 980 -350 960 -350 {lab=vpr}
C {devices/lab_pin.sym} 960 -350 0 0 {name=l163 sig_type=std_logic lab=vpr}
N 1020 -320 1020 -300 {lab=vbnb}
C {devices/lab_pin.sym} 1020 -300 3 0 {name=l164 sig_type=std_logic lab=vbnb}
N 1020 -350 1040 -350 {lab=vdd}
C {devices/lab_pin.sym} 1040 -350 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=MB2 model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(buf_diode_w)u)" l="tcleval($gyro(buf_sink_l)u)" ng=1 m=1}
N 1220 -380 1220 -400 {lab=vbnb}
C {devices/lab_pin.sym} 1220 -400 1 0 {name=l166 sig_type=std_logic lab=vbnb}
N 1180 -350 1160 -350 {lab=vbnb}
C {devices/lab_pin.sym} 1160 -350 0 0 {name=l167 sig_type=std_logic lab=vbnb}
N 1220 -320 1220 -300 {lab=vss}
C {devices/lab_pin.sym} 1220 -300 3 0 {name=l168 sig_type=std_logic lab=vss}
N 1220 -350 1240 -350 {lab=vss}
C {devices/lab_pin.sym} 1240 -350 0 1 {name=l169 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(por_p_w)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(por_p_w)/8.0))])" m=1}
N 1420 -380 1420 -400 {lab=vdd}
C {devices/lab_pin.sym} 1420 -400 1 0 {name=l170 sig_type=std_logic lab=vdd}
N 1380 -350 1360 -350 {lab=vpr}
C {devices/lab_pin.sym} 1360 -350 0 0 {name=l171 sig_type=std_logic lab=vpr}
N 1420 -320 1420 -300 {lab=pd}
C {devices/lab_pin.sym} 1420 -300 3 0 {name=l172 sig_type=std_logic lab=pd}
N 1420 -350 1440 -350 {lab=vdd}
C {devices/lab_pin.sym} 1440 -350 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 -350 0 0 {name=CP model=cap_cmim spiceprefix=X w="tcleval($gyro(por_c_side)u)" l="tcleval($gyro(por_c_side)u)" m=1}
N 1600 -380 1600 -400 {lab=pd}
C {devices/lab_pin.sym} 1600 -400 1 0 {name=l174 sig_type=std_logic lab=pd}
N 1600 -320 1600 -300 {lab=vss}
C {devices/lab_pin.sym} 1600 -300 3 0 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -350 0 0 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 1820 -380 1820 -400 {lab=vdd}
C {devices/lab_pin.sym} 1820 -400 1 0 {name=l176 sig_type=std_logic lab=vdd}
N 1780 -350 1760 -350 {lab=pd}
C {devices/lab_pin.sym} 1760 -350 0 0 {name=l177 sig_type=std_logic lab=pd}
N 1820 -320 1820 -300 {lab=pn}
C {devices/lab_pin.sym} 1820 -300 3 0 {name=l178 sig_type=std_logic lab=pn}
N 1820 -350 1840 -350 {lab=vdd}
C {devices/lab_pin.sym} 1840 -350 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -350 0 0 {name=MP4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 2020 -380 2020 -400 {lab=pn}
C {devices/lab_pin.sym} 2020 -400 1 0 {name=l180 sig_type=std_logic lab=pn}
N 1980 -350 1960 -350 {lab=pd}
C {devices/lab_pin.sym} 1960 -350 0 0 {name=l181 sig_type=std_logic lab=pd}
N 2020 -320 2020 -300 {lab=vss}
C {devices/lab_pin.sym} 2020 -300 3 0 {name=l182 sig_type=std_logic lab=vss}
N 2020 -350 2040 -350 {lab=vss}
C {devices/lab_pin.sym} 2040 -350 0 1 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -350 0 0 {name=MP5 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 2220 -380 2220 -400 {lab=vdd}
C {devices/lab_pin.sym} 2220 -400 1 0 {name=l184 sig_type=std_logic lab=vdd}
N 2180 -350 2160 -350 {lab=pn}
C {devices/lab_pin.sym} 2160 -350 0 0 {name=l185 sig_type=std_logic lab=pn}
N 2220 -320 2220 -300 {lab=porb}
C {devices/lab_pin.sym} 2220 -300 3 0 {name=l186 sig_type=std_logic lab=porb}
N 2220 -350 2240 -350 {lab=vdd}
C {devices/lab_pin.sym} 2240 -350 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -350 0 0 {name=MP6 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 2420 -380 2420 -400 {lab=porb}
C {devices/lab_pin.sym} 2420 -400 1 0 {name=l188 sig_type=std_logic lab=porb}
N 2380 -350 2360 -350 {lab=pn}
C {devices/lab_pin.sym} 2360 -350 0 0 {name=l189 sig_type=std_logic lab=pn}
N 2420 -320 2420 -300 {lab=vss}
C {devices/lab_pin.sym} 2420 -300 3 0 {name=l190 sig_type=std_logic lab=vss}
N 2420 -350 2440 -350 {lab=vss}
C {devices/lab_pin.sym} 2440 -350 0 1 {name=l191 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 220 -130 220 -150 {lab=vdd}
C {devices/lab_pin.sym} 220 -150 1 0 {name=l192 sig_type=std_logic lab=vdd}
N 180 -100 160 -100 {lab=porb}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l193 sig_type=std_logic lab=porb}
N 220 -70 220 -50 {lab=por}
C {devices/lab_pin.sym} 220 -50 3 0 {name=l194 sig_type=std_logic lab=por}
N 220 -100 240 -100 {lab=vdd}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MP8 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 420 -130 420 -150 {lab=por}
C {devices/lab_pin.sym} 420 -150 1 0 {name=l196 sig_type=std_logic lab=por}
N 380 -100 360 -100 {lab=porb}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l197 sig_type=std_logic lab=porb}
N 420 -70 420 -50 {lab=vss}
C {devices/lab_pin.sym} 420 -50 3 0 {name=l198 sig_type=std_logic lab=vss}
N 420 -100 440 -100 {lab=vss}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MG1 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(por_p_w)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(por_p_w)/8.0))])" m=1}
N 620 -130 620 -150 {lab=vdd}
C {devices/lab_pin.sym} 620 -150 1 0 {name=l200 sig_type=std_logic lab=vdd}
N 580 -100 560 -100 {lab=vpr}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l201 sig_type=std_logic lab=vpr}
N 620 -70 620 -50 {lab=pc}
C {devices/lab_pin.sym} 620 -50 3 0 {name=l202 sig_type=std_logic lab=pc}
N 620 -100 640 -100 {lab=vdd}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CG model=cap_cmim spiceprefix=X w="tcleval($gyro(clamp_c_side)u)" l="tcleval($gyro(clamp_c_side)u)" m=1}
N 800 -130 800 -150 {lab=pc}
C {devices/lab_pin.sym} 800 -150 1 0 {name=l204 sig_type=std_logic lab=pc}
N 800 -70 800 -50 {lab=vss}
C {devices/lab_pin.sym} 800 -50 3 0 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MG3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 1020 -130 1020 -150 {lab=vdd}
C {devices/lab_pin.sym} 1020 -150 1 0 {name=l206 sig_type=std_logic lab=vdd}
N 980 -100 960 -100 {lab=pc}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l207 sig_type=std_logic lab=pc}
N 1020 -70 1020 -50 {lab=cn}
C {devices/lab_pin.sym} 1020 -50 3 0 {name=l208 sig_type=std_logic lab=cn}
N 1020 -100 1040 -100 {lab=vdd}
C {devices/lab_pin.sym} 1040 -100 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MG4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 1220 -130 1220 -150 {lab=cn}
C {devices/lab_pin.sym} 1220 -150 1 0 {name=l210 sig_type=std_logic lab=cn}
N 1180 -100 1160 -100 {lab=pc}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l211 sig_type=std_logic lab=pc}
N 1220 -70 1220 -50 {lab=vss}
C {devices/lab_pin.sym} 1220 -50 3 0 {name=l212 sig_type=std_logic lab=vss}
N 1220 -100 1240 -100 {lab=vss}
C {devices/lab_pin.sym} 1240 -100 0 1 {name=l213 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MG5 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 1420 -130 1420 -150 {lab=vdd}
C {devices/lab_pin.sym} 1420 -150 1 0 {name=l214 sig_type=std_logic lab=vdd}
N 1380 -100 1360 -100 {lab=cn}
C {devices/lab_pin.sym} 1360 -100 0 0 {name=l215 sig_type=std_logic lab=cn}
N 1420 -70 1420 -50 {lab=cb}
C {devices/lab_pin.sym} 1420 -50 3 0 {name=l216 sig_type=std_logic lab=cb}
N 1420 -100 1440 -100 {lab=vdd}
C {devices/lab_pin.sym} 1440 -100 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MG6 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 1620 -130 1620 -150 {lab=cb}
C {devices/lab_pin.sym} 1620 -150 1 0 {name=l218 sig_type=std_logic lab=cb}
N 1580 -100 1560 -100 {lab=cn}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l219 sig_type=std_logic lab=cn}
N 1620 -70 1620 -50 {lab=vss}
C {devices/lab_pin.sym} 1620 -50 3 0 {name=l220 sig_type=std_logic lab=vss}
N 1620 -100 1640 -100 {lab=vss}
C {devices/lab_pin.sym} 1640 -100 0 1 {name=l221 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MG7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
N 1820 -130 1820 -150 {lab=vdd}
C {devices/lab_pin.sym} 1820 -150 1 0 {name=l222 sig_type=std_logic lab=vdd}
N 1780 -100 1760 -100 {lab=cb}
C {devices/lab_pin.sym} 1760 -100 0 0 {name=l223 sig_type=std_logic lab=cb}
N 1820 -70 1820 -50 {lab=clamp}
C {devices/lab_pin.sym} 1820 -50 3 0 {name=l224 sig_type=std_logic lab=clamp}
N 1820 -100 1840 -100 {lab=vdd}
C {devices/lab_pin.sym} 1840 -100 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MG8 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
N 2020 -130 2020 -150 {lab=clamp}
C {devices/lab_pin.sym} 2020 -150 1 0 {name=l226 sig_type=std_logic lab=clamp}
N 1980 -100 1960 -100 {lab=cb}
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l227 sig_type=std_logic lab=cb}
N 2020 -70 2020 -50 {lab=vss}
C {devices/lab_pin.sym} 2020 -50 3 0 {name=l228 sig_type=std_logic lab=vss}
N 2020 -100 2040 -100 {lab=vss}
C {devices/lab_pin.sym} 2040 -100 0 1 {name=l229 sig_type=std_logic lab=vss}
C {devices/opin.sym} 0 -1060 0 0 {name=p12 lab=vbs}
N 0 -1060 40 -1060 {lab=vbs}
C {devices/lab_pin.sym} 40 -1060 0 1 {name=l230 sig_type=std_logic lab=vbs}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MF0 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(fol_w0)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(fol_w0)/8.0))])" m=1}
N 220 120 220 100 {lab=vdd}
C {devices/lab_pin.sym} 220 100 1 0 {name=l231 sig_type=std_logic lab=vdd}
N 180 150 160 150 {lab=vpr}
C {devices/lab_pin.sym} 160 150 0 0 {name=l232 sig_type=std_logic lab=vpr}
N 220 180 220 200 {lab=vbs}
C {devices/lab_pin.sym} 220 200 3 0 {name=l233 sig_type=std_logic lab=vbs}
N 220 150 240 150 {lab=vdd}
C {devices/lab_pin.sym} 240 150 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MF1 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(fol_w1)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(fol_w1)/8.0))])" m=1}
N 420 120 420 100 {lab=vdd}
C {devices/lab_pin.sym} 420 100 1 0 {name=l235 sig_type=std_logic lab=vdd}
N 380 150 360 150 {lab=vpr}
C {devices/lab_pin.sym} 360 150 0 0 {name=l236 sig_type=std_logic lab=vpr}
N 420 180 420 200 {lab=f1}
C {devices/lab_pin.sym} 420 200 3 0 {name=l237 sig_type=std_logic lab=f1}
N 420 150 440 150 {lab=vdd}
C {devices/lab_pin.sym} 440 150 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MTF1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
N 620 120 620 100 {lab=f1}
C {devices/lab_pin.sym} 620 100 1 0 {name=l239 sig_type=std_logic lab=f1}
N 580 150 560 150 {lab=tb0}
C {devices/lab_pin.sym} 560 150 0 0 {name=l240 sig_type=std_logic lab=tb0}
N 620 180 620 200 {lab=vbs}
C {devices/lab_pin.sym} 620 200 3 0 {name=l241 sig_type=std_logic lab=vbs}
N 620 150 640 150 {lab=vdd}
C {devices/lab_pin.sym} 640 150 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MF2 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(fol_w2)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(fol_w2)/8.0))])" m=1}
N 820 120 820 100 {lab=vdd}
C {devices/lab_pin.sym} 820 100 1 0 {name=l243 sig_type=std_logic lab=vdd}
N 780 150 760 150 {lab=vpr}
C {devices/lab_pin.sym} 760 150 0 0 {name=l244 sig_type=std_logic lab=vpr}
N 820 180 820 200 {lab=f2}
C {devices/lab_pin.sym} 820 200 3 0 {name=l245 sig_type=std_logic lab=f2}
N 820 150 840 150 {lab=vdd}
C {devices/lab_pin.sym} 840 150 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MTF2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
N 1020 120 1020 100 {lab=f2}
C {devices/lab_pin.sym} 1020 100 1 0 {name=l247 sig_type=std_logic lab=f2}
N 980 150 960 150 {lab=tb1}
C {devices/lab_pin.sym} 960 150 0 0 {name=l248 sig_type=std_logic lab=tb1}
N 1020 180 1020 200 {lab=vbs}
C {devices/lab_pin.sym} 1020 200 3 0 {name=l249 sig_type=std_logic lab=vbs}
N 1020 150 1040 150 {lab=vdd}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MF4 model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(fol_w4)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(fol_w4)/8.0))])" m=1}
N 1220 120 1220 100 {lab=vdd}
C {devices/lab_pin.sym} 1220 100 1 0 {name=l251 sig_type=std_logic lab=vdd}
N 1180 150 1160 150 {lab=vpr}
C {devices/lab_pin.sym} 1160 150 0 0 {name=l252 sig_type=std_logic lab=vpr}
N 1220 180 1220 200 {lab=f4}
C {devices/lab_pin.sym} 1220 200 3 0 {name=l253 sig_type=std_logic lab=f4}
N 1220 150 1240 150 {lab=vdd}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=MTF4 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
N 1420 120 1420 100 {lab=f4}
C {devices/lab_pin.sym} 1420 100 1 0 {name=l255 sig_type=std_logic lab=f4}
N 1380 150 1360 150 {lab=tb2}
C {devices/lab_pin.sym} 1360 150 0 0 {name=l256 sig_type=std_logic lab=tb2}
N 1420 180 1420 200 {lab=vbs}
C {devices/lab_pin.sym} 1420 200 3 0 {name=l257 sig_type=std_logic lab=vbs}
N 1420 150 1440 150 {lab=vdd}
C {devices/lab_pin.sym} 1440 150 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MNS model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(vbs_w)u)" l="tcleval($gyro(sink_l)u)" ng="tcleval($gyro(vbs_ng))" m=1}
N 1620 120 1620 100 {lab=vbs}
C {devices/lab_pin.sym} 1620 100 1 0 {name=l259 sig_type=std_logic lab=vbs}
N 1580 150 1560 150 {lab=vbs}
C {devices/lab_pin.sym} 1560 150 0 0 {name=l260 sig_type=std_logic lab=vbs}
N 1620 180 1620 200 {lab=vss}
C {devices/lab_pin.sym} 1620 200 3 0 {name=l261 sig_type=std_logic lab=vss}
N 1620 150 1640 150 {lab=vss}
C {devices/lab_pin.sym} 1640 150 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=MSP model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(ptat_s_w)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(ptat_s_w)/8.0))])" m=1}
N 1820 120 1820 100 {lab=vdd}
C {devices/lab_pin.sym} 1820 100 1 0 {name=l263 sig_type=std_logic lab=vdd}
N 1780 150 1760 150 {lab=vpt}
C {devices/lab_pin.sym} 1760 150 0 0 {name=l264 sig_type=std_logic lab=vpt}
N 1820 180 1820 200 {lab=vbs}
C {devices/lab_pin.sym} 1820 200 3 0 {name=l265 sig_type=std_logic lab=vbs}
N 1820 150 1840 150 {lab=vdd}
C {devices/lab_pin.sym} 1840 150 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=MKP model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(ptat_n_w)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(ptat_n_w)/8.0))])" m=1}
N 2020 120 2020 100 {lab=vdd}
C {devices/lab_pin.sym} 2020 100 1 0 {name=l267 sig_type=std_logic lab=vdd}
N 1980 150 1960 150 {lab=vpt}
C {devices/lab_pin.sym} 1960 150 0 0 {name=l268 sig_type=std_logic lab=vpt}
N 2020 180 2020 200 {lab=vbn}
C {devices/lab_pin.sym} 2020 200 3 0 {name=l269 sig_type=std_logic lab=vbn}
N 2020 150 2040 150 {lab=vdd}
C {devices/lab_pin.sym} 2040 150 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QPT model=npn13G2 spiceprefix=X Nx=1}
N 220 370 220 350 {lab=vpt}
C {devices/lab_pin.sym} 220 350 1 0 {name=l271 sig_type=std_logic lab=vpt}
N 180 400 160 400 {lab=ra}
C {devices/lab_pin.sym} 160 400 0 0 {name=l272 sig_type=std_logic lab=ra}
N 220 430 220 450 {lab=vss}
C {devices/lab_pin.sym} 220 450 3 0 {name=l273 sig_type=std_logic lab=vss}
N 220 400 240 400 {lab=vss}
C {devices/lab_pin.sym} 240 400 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPT model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(ptat_p_w)u)" l="tcleval($gyro(ref_p_l)u)" ng="tcleval([expr int(ceil($gyro(ptat_p_w)/8.0))])" m=1}
N 420 370 420 350 {lab=vdd}
C {devices/lab_pin.sym} 420 350 1 0 {name=l275 sig_type=std_logic lab=vdd}
N 380 400 360 400 {lab=vpt}
C {devices/lab_pin.sym} 360 400 0 0 {name=l276 sig_type=std_logic lab=vpt}
N 420 430 420 450 {lab=vpt}
C {devices/lab_pin.sym} 420 450 3 0 {name=l277 sig_type=std_logic lab=vpt}
N 420 400 440 400 {lab=vdd}
C {devices/lab_pin.sym} 440 400 0 1 {name=l278 sig_type=std_logic lab=vdd}
