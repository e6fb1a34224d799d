v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 7 -20 -200 -20 -180 {}
L 7 -20 180 -20 200 {}
B 5 -22.5 -202.5 -17.5 -197.5 {name=vdd dir=inout}
B 5 -22.5 197.5 -17.5 202.5 {name=vss dir=inout}
T {vdd} -15 -175 0 0 0.2 0.2 {}
T {vss} -15 160 0 0 0.2 0.2 {}
L 7 -100 -150 -80 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=inp dir=in}
T {inp} -75 -156 0 0 0.2 0.2 {}
L 7 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inn dir=in}
T {inn} -75 -126 0 0 0.2 0.2 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vbnb dir=in}
T {vbnb} -75 -96 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbq3 dir=in}
T {vbq3} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=porb dir=in}
T {porb} -75 -36 0 0 0.2 0.2 {}
L 7 80 -150 100 -150 {}
B 5 97.5 -152.5 102.5 -147.5 {name=outp dir=out}
T {outp} 75 -156 0 1 0.2 0.2 {}
L 7 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=outn dir=out}
T {outn} 75 -126 0 1 0.2 0.2 {}
T {@symname} -40 140 0 0 0.3 0.3 {}
T {@name} 40 -220 0 0 0.2 0.2 {}
