v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gyro_osc} 0 -1600 0 0 0.8 0.8 {}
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
C {devices/opin.sym} 0 -1300 0 0 {name=p6 lab=outp}
N 0 -1300 40 -1300 {lab=outp}
C {devices/lab_pin.sym} 40 -1300 0 1 {name=l6 sig_type=std_logic lab=outp}
C {devices/opin.sym} 0 -1260 0 0 {name=p7 lab=outn}
N 0 -1260 40 -1260 {lab=outn}
C {devices/lab_pin.sym} 40 -1260 0 1 {name=l7 sig_type=std_logic lab=outn}
C {gyro_tank.sym} 600 -800 0 0 {name=xtank}
N 580 -910 580 -930 {lab=vdd}
C {devices/lab_pin.sym} 580 -930 1 0 {name=l8 sig_type=std_logic lab=vdd}
N 580 -690 580 -670 {lab=vss}
C {devices/lab_pin.sym} 580 -670 3 0 {name=l9 sig_type=std_logic lab=vss}
N 700 -840 720 -840 {lab=tp}
C {devices/lab_pin.sym} 720 -840 0 1 {name=l10 sig_type=std_logic lab=tp}
N 700 -810 720 -810 {lab=tn}
C {devices/lab_pin.sym} 720 -810 0 1 {name=l11 sig_type=std_logic lab=tn}
N 500 -870 480 -870 {lab=vbn}
C {devices/lab_pin.sym} 480 -870 0 0 {name=l12 sig_type=std_logic lab=vbn}
N 500 -840 480 -840 {lab=vbq1}
C {devices/lab_pin.sym} 480 -840 0 0 {name=l13 sig_type=std_logic lab=vbq1}
N 500 -810 480 -810 {lab=vdd}
C {devices/lab_pin.sym} 480 -810 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 500 -780 480 -780 {lab=por}
C {devices/lab_pin.sym} 480 -780 0 0 {name=l15 sig_type=std_logic lab=por}
N 500 -750 480 -750 {lab=porb}
C {devices/lab_pin.sym} 480 -750 0 0 {name=l16 sig_type=std_logic lab=porb}
N 500 -720 480 -720 {lab=clamp}
C {devices/lab_pin.sym} 480 -720 0 0 {name=l17 sig_type=std_logic lab=clamp}
C {gyro_buffer.sym} 1000 -800 0 0 {name=xbuffer}
N 980 -1000 980 -1020 {lab=vdd}
C {devices/lab_pin.sym} 980 -1020 1 0 {name=l18 sig_type=std_logic lab=vdd}
N 980 -600 980 -580 {lab=vss}
C {devices/lab_pin.sym} 980 -580 3 0 {name=l19 sig_type=std_logic lab=vss}
N 900 -950 880 -950 {lab=tp}
C {devices/lab_pin.sym} 880 -950 0 0 {name=l20 sig_type=std_logic lab=tp}
N 900 -920 880 -920 {lab=tn}
C {devices/lab_pin.sym} 880 -920 0 0 {name=l21 sig_type=std_logic lab=tn}
N 900 -890 880 -890 {lab=vbnb}
C {devices/lab_pin.sym} 880 -890 0 0 {name=l22 sig_type=std_logic lab=vbnb}
N 900 -860 880 -860 {lab=vdd}
C {devices/lab_pin.sym} 880 -860 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 900 -830 880 -830 {lab=porb}
C {devices/lab_pin.sym} 880 -830 0 0 {name=l24 sig_type=std_logic lab=porb}
N 1100 -950 1120 -950 {lab=outp}
C {devices/lab_pin.sym} 1120 -950 0 1 {name=l25 sig_type=std_logic lab=outp}
N 1100 -920 1120 -920 {lab=outn}
C {devices/lab_pin.sym} 1120 -920 0 1 {name=l26 sig_type=std_logic lab=outn}
C {gyro_bias.sym} 200 -800 0 0 {name=xbias}
N 180 -1030 180 -1050 {lab=vdd}
C {devices/lab_pin.sym} 180 -1050 1 0 {name=l27 sig_type=std_logic lab=vdd}
N 180 -570 180 -550 {lab=vss}
C {devices/lab_pin.sym} 180 -550 3 0 {name=l28 sig_type=std_logic lab=vss}
N 100 -980 80 -980 {lab=trim0}
C {devices/lab_pin.sym} 80 -980 0 0 {name=l29 sig_type=std_logic lab=trim0}
N 100 -950 80 -950 {lab=trim1}
C {devices/lab_pin.sym} 80 -950 0 0 {name=l30 sig_type=std_logic lab=trim1}
N 100 -920 80 -920 {lab=trim2}
C {devices/lab_pin.sym} 80 -920 0 0 {name=l31 sig_type=std_logic lab=trim2}
N 300 -980 320 -980 {lab=vbn}
C {devices/lab_pin.sym} 320 -980 0 1 {name=l32 sig_type=std_logic lab=vbn}
N 300 -950 320 -950 {lab=vbs}
C {devices/lab_pin.sym} 320 -950 0 1 {name=l33 sig_type=std_logic lab=vbs}
N 300 -920 320 -920 {lab=vbq1}
C {devices/lab_pin.sym} 320 -920 0 1 {name=l34 sig_type=std_logic lab=vbq1}
N 300 -890 320 -890 {lab=vbnb}
C {devices/lab_pin.sym} 320 -890 0 1 {name=l35 sig_type=std_logic lab=vbnb}
N 300 -860 320 -860 {lab=por}
C {devices/lab_pin.sym} 320 -860 0 1 {name=l36 sig_type=std_logic lab=por}
N 300 -830 320 -830 {lab=porb}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l37 sig_type=std_logic lab=porb}
N 300 -800 320 -800 {lab=clamp}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l38 sig_type=std_logic lab=clamp}
N 700 -750 720 -750 {lab=vbs}
C {devices/lab_pin.sym} 720 -750 0 1 {name=l39 sig_type=std_logic lab=vbs}
