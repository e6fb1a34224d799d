v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gyro_buffer} 0 -1600 0 0 0.8 0.8 {}
C {devices/iopin.sym} 0 -1500 0 0 {name=p1 lab=vdd}
N 0 -1500 40 -1500 {lab=vdd}
C {devices/lab_pin.sym} 40 -1500 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 0 -1460 0 0 {name=p2 lab=vss}
N 0 -1460 40 -1460 {lab=vss}
C {devices/lab_pin.sym} 40 -1460 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 0 -1420 0 0 {name=p3 lab=inp}
N 0 -1420 40 -1420 {lab=inp}
C {devices/lab_pin.sym} 40 -1420 0 1 {name=l3 sig_type=std_logic lab=inp}
C {devices/ipin.sym} 0 -1380 0 0 {name=p4 lab=inn}
N 0 -1380 40 -1380 {lab=inn}
C {devices/lab_pin.sym} 40 -1380 0 1 {name=l4 sig_type=std_logic lab=inn}
C {devices/opin.sym} 0 -1340 0 0 {name=p5 lab=outp}
N 0 -1340 40 -1340 {lab=outp}
C {devices/lab_pin.sym} 40 -1340 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/opin.sym} 0 -1300 0 0 {name=p6 lab=outn}
N 0 -1300 40 -1300 {lab=outn}
C {devices/lab_pin.sym} 40 -1300 0 1 {name=l6 sig_type=std_logic lab=outn}
C {devices/ipin.sym} 0 -1260 0 0 {name=p7 lab=vbnb}
N 0 -1260 40 -1260 {lab=vbnb}
C {devices/lab_pin.sym} 40 -1260 0 1 {name=l7 sig_type=std_logic lab=vbnb}
C {devices/ipin.sym} 0 -1220 0 0 {name=p8 lab=vbq3}
N 0 -1220 40 -1220 {lab=vbq3}
C {devices/lab_pin.sym} 40 -1220 0 1 {name=l8 sig_type=std_logic lab=vbq3}
C {devices/ipin.sym} 0 -1180 0 0 {name=p9 lab=porb}
N 0 -1180 40 -1180 {lab=porb}
C {devices/lab_pin.sym} 40 -1180 0 1 {name=l9 sig_type=std_logic lab=porb}
C {sg13g2_pr/cap_cmim.sym} 200 -1100 0 0 {name=CIP model=cap_cmim spiceprefix=X w="tcleval($gyro(buf_cin_side)u)" l="tcleval($gyro(buf_cin_side)u)" m=1}
N 200 -1130 200 -1150 {lab=inp}
C {devices/lab_pin.sym} 200 -1150 1 0 {name=l10 sig_type=std_logic lab=inp}
N 200 -1070 200 -1050 {lab=qp}
C {devices/lab_pin.sym} 200 -1050 3 0 {name=l11 sig_type=std_logic lab=qp}
C {sg13g2_pr/cap_cmim.sym} 400 -1100 0 0 {name=CPP model=cap_cmim spiceprefix=X w="tcleval($gyro(buf_pad_side)u)" l="tcleval($gyro(buf_pad_side)u)" m=1
spice_ignore="tcleval([expr $gyro(buf_pad_side) <= 0])"}
N 400 -1130 400 -1150 {lab=inp}
C {devices/lab_pin.sym} 400 -1150 1 0 {name=l12 sig_type=std_logic lab=inp}
N 400 -1070 400 -1050 {lab=vss}
C {devices/lab_pin.sym} 400 -1050 3 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 600 -1100 0 0 {name=RBP1 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 600 -1130 600 -1150 {lab=vbq3}
C {devices/lab_pin.sym} 600 -1150 1 0 {name=l14 sig_type=std_logic lab=vbq3}
N 600 -1070 600 -1050 {lab=rp}
C {devices/lab_pin.sym} 600 -1050 3 0 {name=l15 sig_type=std_logic lab=rp}
C {sg13g2_pr/rhigh.sym} 800 -1100 0 0 {name=RBP2 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 800 -1130 800 -1150 {lab=rp}
C {devices/lab_pin.sym} 800 -1150 1 0 {name=l16 sig_type=std_logic lab=rp}
N 800 -1070 800 -1050 {lab=qp}
C {devices/lab_pin.sym} 800 -1050 3 0 {name=l17 sig_type=std_logic lab=qp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1100 0 0 {name=SP model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(pre_q_w)u)" l="tcleval($gyro(pre_q_l)u)" ng=1 m=1}
N 1020 -1130 1020 -1150 {lab=vbq3}
C {devices/lab_pin.sym} 1020 -1150 1 0 {name=l18 sig_type=std_logic lab=vbq3}
N 980 -1100 960 -1100 {lab=porb}
C {devices/lab_pin.sym} 960 -1100 0 0 {name=l19 sig_type=std_logic lab=porb}
N 1020 -1070 1020 -1050 {lab=qp}
C {devices/lab_pin.sym} 1020 -1050 3 0 {name=l20 sig_type=std_logic lab=qp}
N 1020 -1100 1040 -1100 {lab=vdd}
C {devices/lab_pin.sym} 1040 -1100 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1200 -1100 0 0 {name=QP model=npn13G2 spiceprefix=X Nx="tcleval($gyro(buf_nx))"}
N 1220 -1130 1220 -1150 {lab=vdd}
C {devices/lab_pin.sym} 1220 -1150 1 0 {name=l22 sig_type=std_logic lab=vdd}
N 1180 -1100 1160 -1100 {lab=qp}
C {devices/lab_pin.sym} 1160 -1100 0 0 {name=l23 sig_type=std_logic lab=qp}
N 1220 -1070 1220 -1050 {lab=outp}
C {devices/lab_pin.sym} 1220 -1050 3 0 {name=l24 sig_type=std_logic lab=outp}
N 1220 -1100 1240 -1100 {lab=vss}
C {devices/lab_pin.sym} 1240 -1100 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1100 0 0 {name=MP model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(buf_sink_w)u)" l="tcleval($gyro(buf_sink_l)u)" ng="tcleval($gyro(buf_sink_ng))" m=1}
N 1420 -1130 1420 -1150 {lab=outp}
C {devices/lab_pin.sym} 1420 -1150 1 0 {name=l26 sig_type=std_logic lab=outp}
N 1380 -1100 1360 -1100 {lab=vbnb}
C {devices/lab_pin.sym} 1360 -1100 0 0 {name=l27 sig_type=std_logic lab=vbnb}
N 1420 -1070 1420 -1050 {lab=vss}
C {devices/lab_pin.sym} 1420 -1050 3 0 {name=l28 sig_type=std_logic lab=vss}
N 1420 -1100 1440 -1100 {lab=vss}
C {devices/lab_pin.sym} 1440 -1100 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -1100 0 0 {name=CIN model=cap_cmim spiceprefix=X w="tcleval($gyro(buf_cin_side)u)" l="tcleval($gyro(buf_cin_side)u)" m=1}
N 1600 -1130 1600 -1150 {lab=inn}
C {devices/lab_pin.sym} 1600 -1150 1 0 {name=l30 sig_type=std_logic lab=inn}
N 1600 -1070 1600 -1050 {lab=qn}
C {devices/lab_pin.sym} 1600 -1050 3 0 {name=l31 sig_type=std_logic lab=qn}
C {sg13g2_pr/cap_cmim.sym} 1800 -1100 0 0 {name=CPN model=cap_cmim spiceprefix=X w="tcleval($gyro(buf_pad_side)u)" l="tcleval($gyro(buf_pad_side)u)" m=1
spice_ignore="tcleval([expr $gyro(buf_pad_side) <= 0])"}
N 1800 -1130 1800 -1150 {lab=inn}
C {devices/lab_pin.sym} 1800 -1150 1 0 {name=l32 sig_type=std_logic lab=inn}
N 1800 -1070 1800 -1050 {lab=vss}
C {devices/lab_pin.sym} 1800 -1050 3 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2000 -1100 0 0 {name=RBN1 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2000 -1130 2000 -1150 {lab=vbq3}
C {devices/lab_pin.sym} 2000 -1150 1 0 {name=l34 sig_type=std_logic lab=vbq3}
N 2000 -1070 2000 -1050 {lab=rn}
C {devices/lab_pin.sym} 2000 -1050 3 0 {name=l35 sig_type=std_logic lab=rn}
C {sg13g2_pr/rhigh.sym} 2200 -1100 0 0 {name=RBN2 model=rhigh body=vss spiceprefix=X w="tcleval($gyro(rhigh_w)u)" l="tcleval($gyro(rhigh_l)u)" m=1 b=0}
N 2200 -1130 2200 -1150 {lab=rn}
C {devices/lab_pin.sym} 2200 -1150 1 0 {name=l36 sig_type=std_logic lab=rn}
N 2200 -1070 2200 -1050 {lab=qn}
C {devices/lab_pin.sym} 2200 -1050 3 0 {name=l37 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1100 0 0 {name=SN model=sg13_lv_pmos spiceprefix=X w="tcleval($gyro(pre_q_w)u)" l="tcleval($gyro(pre_q_l)u)" ng=1 m=1}
N 2420 -1130 2420 -1150 {lab=vbq3}
C {devices/lab_pin.sym} 2420 -1150 1 0 {name=l38 sig_type=std_logic lab=vbq3}
N 2380 -1100 2360 -1100 {lab=porb}
C {devices/lab_pin.sym} 2360 -1100 0 0 {name=l39 sig_type=std_logic lab=porb}
N 2420 -1070 2420 -1050 {lab=qn}
C {devices/lab_pin.sym} 2420 -1050 3 0 {name=l40 sig_type=std_logic lab=qn}
N 2420 -1100 2440 -1100 {lab=vdd}
C {devices/lab_pin.sym} 2440 -1100 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 200 -850 0 0 {name=QN model=npn13G2 spiceprefix=X Nx="tcleval($gyro(buf_nx))"}
N 220 -880 220 -900 {lab=vdd}
C {devices/lab_pin.sym} 220 -900 1 0 {name=l42 sig_type=std_logic lab=vdd}
N 180 -850 160 -850 {lab=qn}
C {devices/lab_pin.sym} 160 -850 0 0 {name=l43 sig_type=std_logic lab=qn}
N 220 -820 220 -800 {lab=outn}
C {devices/lab_pin.sym} 220 -800 3 0 {name=l44 sig_type=std_logic lab=outn}
N 220 -850 240 -850 {lab=vss}
C {devices/lab_pin.sym} 240 -850 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -850 0 0 {name=MN model=sg13_lv_nmos spiceprefix=X w="tcleval($gyro(buf_sink_w)u)" l="tcleval($gyro(buf_sink_l)u)" ng="tcleval($gyro(buf_sink_ng))" m=1}
N 420 -880 420 -900 {lab=outn}
C {devices/lab_pin.sym} 420 -900 1 0 {name=l46 sig_type=std_logic lab=outn}
N 380 -850 360 -850 {lab=vbnb}
C {devices/lab_pin.sym} 360 -850 0 0 {name=l47 sig_type=std_logic lab=vbnb}
N 420 -820 420 -800 {lab=vss}
C {devices/lab_pin.sym} 420 -800 3 0 {name=l48 sig_type=std_logic lab=vss}
N 420 -850 440 -850 {lab=vss}
C {devices/lab_pin.sym} 440 -850 0 1 {name=l49 sig_type=std_logic lab=vss}
