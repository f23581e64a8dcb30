v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include doubler_macro.spice"
}
V {}
S {}
E {}
L 4 -140 -160 140 -160 {}
L 4 140 -160 140 160 {}
L 4 140 160 -140 160 {}
L 4 -140 160 -140 -160 {}
B 5 -162.5 -102.5 -157.5 -97.5 {name=xp dir=in}
L 7 -160 -100 -140 -100 {}
T {xp} -135 -106 0 0 0.2 0.2 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=xn dir=in}
L 7 -160 -60 -140 -60 {}
T {xn} -135 -66 0 0 0.2 0.2 {}
B 5 -22.5 -182.5 -17.5 -177.5 {name=dp dir=inout}
L 7 -20 -180 -20 -160 {}
T {dp} -15 -155 0 0 0.2 0.2 {}
B 5 17.5 -182.5 22.5 -177.5 {name=dn dir=inout}
L 7 20 -180 20 -160 {}
T {dn} 25 -155 0 0 0.2 0.2 {}
B 5 157.5 -102.5 162.5 -97.5 {name=outp dir=out}
L 7 140 -100 160 -100 {}
T {outp} 135 -106 0 1 0.2 0.2 {}
B 5 157.5 -62.5 162.5 -57.5 {name=outn dir=out}
L 7 140 -60 160 -60 {}
T {outn} 135 -66 0 1 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=iref dir=in}
L 7 -160 60 -140 60 {}
T {iref} -135 54 0 0 0.2 0.2 {}
B 5 -162.5 97.5 -157.5 102.5 {name=en dir=in}
L 7 -160 100 -140 100 {}
T {en} -135 94 0 0 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=vdd dir=inout}
L 7 100 -180 100 -160 {}
T {vdd} 105 -155 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 7 0 160 0 180 {}
T {vss} 5 143 0 0 0.2 0.2 {}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} -140 -185 0 0 0.2 0.2 {}
