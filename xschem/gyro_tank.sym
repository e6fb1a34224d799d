v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 7 -100 -70 -80 -70 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -10 -80 -10 {}
L 7 -100 20 -80 20 {}
L 7 -100 50 -80 50 {}
L 7 -100 80 -80 80 {}
L 7 80 -40 100 -40 {}
L 7 80 -10 100 -10 {}
L 7 80 50 100 50 {}
L 7 -20 -110 -20 -90 {}
L 7 -20 90 -20 110 {}
B 5 -22.5 -112.5 -17.5 -107.5 {name=vdd dir=inout}
B 5 -22.5 107.5 -17.5 112.5 {name=vss dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=tp dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=tn dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vbn dir=in}
B 5 97.5 47.5 102.5 52.5 {name=vbs dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vbq1 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbq2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=por dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=porb dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=clamp dir=in}
T {@symname} -40 40 0 0 0.3 0.3 {}
T {@name} 40 -130 0 0 0.2 0.2 {}
T {vdd} -15 -85 0 0 0.2 0.2 {}
T {vss} -15 70 0 0 0.2 0.2 {}
T {tp} 55 -47 0 0 0.2 0.2 {}
T {tn} 55 -17 0 0 0.2 0.2 {}
T {vbn} -75 -77 0 0 0.2 0.2 {}
T {vbs} 45 43 0 0 0.2 0.2 {}
T {vbq1} -75 -47 0 0 0.2 0.2 {}
T {vbq2} -75 -17 0 0 0.2 0.2 {}
T {por} -75 13 0 0 0.2 0.2 {}
T {porb} -75 43 0 0 0.2 0.2 {}
T {clamp} -75 73 0 0 0.2 0.2 {}
