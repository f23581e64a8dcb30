v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=iref dir=in}
L 7 -140 -40 -120 -40 {}
T {iref} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=en dir=in}
L 7 -140 40 -120 40 {}
T {en} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=vbn dir=out}
L 7 120 -60 140 -60 {}
T {vbn} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=vbp dir=out}
L 7 120 -20 140 -20 {}
T {vbp} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=vbnr dir=out}
L 7 120 20 140 20 {}
T {vbnr} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=vtail dir=out}
L 7 120 60 140 60 {}
T {vtail} 115 54 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {vss} 5 83 0 0 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=vss_m1 dir=inout}
L 7 120 80 140 80 {}
T {vss_m1} 115 74 0 1 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vdd_m3 dir=inout}
L 7 -140 -80 -120 -80 {}
T {vdd_m3} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=vss_m9 dir=inout}
L 7 -140 80 -120 80 {}
T {vss_m9} -115 74 0 0 0.2 0.2 {}
T {@symname} -80 -6 0 0 0.3 0.3 {}
T {@name} -120 -125 0 0 0.2 0.2 {}
