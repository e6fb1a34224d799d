v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 7 -20 -140 -20 -120 {}
L 7 -20 120 -20 140 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vdd dir=inout}
B 5 -22.5 137.5 -17.5 142.5 {name=vss dir=inout}
T {vdd} -15 -115 0 0 0.2 0.2 {}
T {vss} -15 100 0 0 0.2 0.2 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=trim0 dir=in}
T {trim0} -75 -96 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=trim1 dir=in}
T {trim1} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trim2 dir=in}
T {trim2} -75 -36 0 0 0.2 0.2 {}
L 7 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outp dir=out}
T {outp} 75 -96 0 1 0.2 0.2 {}
L 7 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=outn dir=out}
T {outn} 75 -66 0 1 0.2 0.2 {}
T {@symname} -40 80 0 0 0.3 0.3 {}
T {@name} 40 -160 0 0 0.2 0.2 {}
