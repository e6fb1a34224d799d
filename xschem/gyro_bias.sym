v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -210 80 -210 {}
L 4 80 -210 80 210 {}
L 4 80 210 -80 210 {}
L 4 -80 210 -80 -210 {}
L 7 -20 -230 -20 -210 {}
L 7 -20 210 -20 230 {}
B 5 -22.5 -232.5 -17.5 -227.5 {name=vdd dir=inout}
B 5 -22.5 227.5 -17.5 232.5 {name=vss dir=inout}
T {vdd} -15 -205 0 0 0.2 0.2 {}
T {vss} -15 190 0 0 0.2 0.2 {}
L 7 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=trim0 dir=in}
T {trim0} -75 -186 0 0 0.2 0.2 {}
L 7 -100 -150 -80 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=trim1 dir=in}
T {trim1} -75 -156 0 0 0.2 0.2 {}
L 7 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=trim2 dir=in}
T {trim2} -75 -126 0 0 0.2 0.2 {}
L 7 80 -180 100 -180 {}
B 5 97.5 -182.5 102.5 -177.5 {name=vbn dir=out}
T {vbn} 75 -186 0 1 0.2 0.2 {}
L 7 80 -150 100 -150 {}
B 5 97.5 -152.5 102.5 -147.5 {name=vbs dir=out}
T {vbs} 75 -156 0 1 0.2 0.2 {}
L 7 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=vbq1 dir=out}
T {vbq1} 75 -126 0 1 0.2 0.2 {}
L 7 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=vbnb dir=out}
T {vbnb} 75 -96 0 1 0.2 0.2 {}
L 7 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=por dir=out}
T {por} 75 -66 0 1 0.2 0.2 {}
L 7 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=porb dir=out}
T {porb} 75 -36 0 1 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=clamp dir=out}
T {clamp} 75 -6 0 1 0.2 0.2 {}
T {@symname} -40 170 0 0 0.3 0.3 {}
T {@name} 40 -250 0 0 0.2 0.2 {}
