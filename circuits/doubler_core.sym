v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -180 140 -180 {}
L 4 140 -180 140 180 {}
L 4 140 180 -140 180 {}
L 4 -140 180 -140 -180 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=xp dir=in}
L 7 -160 -120 -140 -120 {}
T {xp} -135 -126 0 0 0.2 0.2 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=xn dir=in}
L 7 -160 -80 -140 -80 {}
T {xn} -135 -86 0 0 0.2 0.2 {}
B 5 157.5 -122.5 162.5 -117.5 {name=dp dir=inout}
L 7 140 -120 160 -120 {}
T {dp} 135 -126 0 1 0.2 0.2 {}
B 5 157.5 -82.5 162.5 -77.5 {name=dn dir=inout}
L 7 140 -80 160 -80 {}
T {dn} 135 -86 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=outp dir=out}
L 7 140 40 160 40 {}
T {outp} 135 34 0 1 0.2 0.2 {}
B 5 157.5 77.5 162.5 82.5 {name=outn dir=out}
L 7 140 80 160 80 {}
T {outn} 135 74 0 1 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=vbn dir=in}
L 7 -160 20 -140 20 {}
T {vbn} -135 14 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=vbp dir=in}
L 7 -160 60 -140 60 {}
T {vbp} -135 54 0 0 0.2 0.2 {}
B 5 -162.5 97.5 -157.5 102.5 {name=vbnr dir=in}
L 7 -160 100 -140 100 {}
T {vbnr} -135 94 0 0 0.2 0.2 {}
B 5 -162.5 137.5 -157.5 142.5 {name=vtail dir=in}
L 7 -160 140 -140 140 {}
T {vtail} -135 134 0 0 0.2 0.2 {}
B 5 157.5 137.5 162.5 142.5 {name=en dir=in}
L 7 140 140 160 140 {}
T {en} 135 134 0 1 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
L 7 0 -200 0 -180 {}
T {vdd} 5 -175 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 7 0 180 0 200 {}
T {vss} 5 163 0 0 0.2 0.2 {}
T {@symname} -100 -6 0 0 0.3 0.3 {}
T {@name} -140 -205 0 0 0.2 0.2 {}
