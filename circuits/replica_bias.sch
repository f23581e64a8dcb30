v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vbn at 0.79 of the replica
gate voltage, near threshold} -860 70 0 0 0.3 0.3 {}
T {NMOS replica
one finger of M1 at iref} -620 290 0 0 0.3 0.3 {}
T {mirror into the PMOS replica
three fingers, for the divider's share} -260 290 0 0 0.3 0.3 {}
T {PMOS replica
one finger pair of M3} -200 -110 0 0 0.3 0.3 {}
T {vbp at 0.79 of the replica
source-gate voltage} -500 -60 0 0 0.3 0.3 {}
T {tail reference
one finger of M9} -40 300 0 0 0.3 0.3 {}
T {vbnr: replica finger of M5 over 8 kohm
so the tail node sits about 0.26 V up} 400 180 0 0 0.3 0.3 {}
T {CBN CBP CBR CBT: decoupling to each rail
small, so the bias settles in a few ns} 500 -60 0 0 0.3 0.3 {}
N -860 -360 -460 -360 {}
N -460 -360 -380 -360 {}
N -380 -360 -220 -360 {}
N -220 -360 80 -360 {}
N 80 -360 340 -360 {}
N -860 360 -660 360 {}
N -660 360 -520 360 {}
N -520 360 -220 360 {}
N -220 360 80 360 {}
N 80 360 340 360 {}
N -860 -200 -660 -200 {}
N -660 -200 -520 -200 {}
N -520 -200 -520 150 {}
N -520 150 -520 190 {}
N -520 150 -440 150 {}
N -440 150 -440 220 {}
N -520 220 -520 360 {}
N -660 -200 -660 -170 {}
N -660 -110 -660 -70 {}
N -660 -70 -660 -30 {}
N -660 30 -660 360 {}
N -760 -70 -660 -70 {}
N -480 220 -440 220 {}
N -440 220 -260 220 {}
N -220 220 -220 360 {}
N -220 -360 -220 -240 {}
N -220 -210 -220 -160 {}
N -220 -160 -220 -120 {}
N -220 -120 -220 190 {}
N -180 -240 -140 -240 {}
N -140 -240 -140 -160 {}
N -220 -160 -140 -160 {}
N -140 -160 0 -160 {}
N 0 -160 260 -160 {}
N -380 -360 -380 -330 {}
N -380 -270 -380 -250 {}
N -380 -250 -380 -230 {}
N -380 -170 -380 -120 {}
N -380 -120 -220 -120 {}
N -460 -360 -460 -330 {}
N -460 -270 -460 -250 {}
N -460 -250 -380 -250 {}
N 80 -360 80 -240 {}
N 0 -240 40 -240 {}
N 0 -240 0 -160 {}
N 80 -210 80 0 {}
N 80 0 80 150 {}
N 80 150 80 190 {}
N 0 220 40 220 {}
N 0 150 0 220 {}
N 0 150 80 150 {}
N 80 220 80 360 {}
N 80 0 160 0 {}
N 340 -360 340 -240 {}
N 260 -240 300 -240 {}
N 260 -240 260 -160 {}
N 340 -210 340 0 {}
N 340 0 340 70 {}
N 340 70 340 110 {}
N 260 140 300 140 {}
N 260 70 260 140 {}
N 260 70 340 70 {}
N 340 140 420 140 {}
N 340 170 340 220 {}
N 340 280 340 360 {}
N 340 0 420 0 {}
C {ipin.sym} -860 -200 0 0 {name=p1 lab=iref}
C {opin.sym} 660 -280 0 0 {name=p2 lab=vbn}
C {opin.sym} 660 -240 0 0 {name=p3 lab=vbp}
C {opin.sym} 660 -200 0 0 {name=p4 lab=vbnr}
C {opin.sym} 660 -160 0 0 {name=p5 lab=vtail}
C {iopin.sym} -860 -360 0 1 {name=p6 lab=vdd}
C {iopin.sym} -860 360 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 220 0 1 {name=MN1
l=0.13u
w=2.2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
as=0.748p
ad=0.748p
ps=5.08u
pd=5.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} -660 -140 0 0 {name=RN1
w=0.5u
l=8u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/rppd.sym} -660 0 0 0 {name=RN2
w=0.5u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 220 0 0 {name=MN2
l=0.13u
w=6.6u
ng=3
model=sg13_lv_nmos
spiceprefix=X
as=1.584p
ad=1.584p
ps=10.24u
pd=10.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -240 0 1 {name=MP1
l=0.13u
w=4.4u
ng=2
model=sg13_lv_pmos
spiceprefix=X
as=1.496p
ad=0.836p
ps=10.16u
pd=5.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} -380 -300 0 0 {name=RP1
w=0.5u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/rppd.sym} -380 -200 0 0 {name=RP2
w=0.5u
l=8u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -240 0 0 {name=MP2
l=0.13u
w=4.4u
ng=2
model=sg13_lv_pmos
spiceprefix=X
as=1.496p
ad=0.836p
ps=10.16u
pd=5.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 220 0 0 {name=MT
l=0.5u
w=2.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -240 0 0 {name=MP3
l=0.13u
w=4.4u
ng=2
model=sg13_lv_pmos
spiceprefix=X
as=1.496p
ad=0.836p
ps=10.16u
pd=5.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 140 0 0 {name=MR5
l=0.13u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 340 250 0 0 {name=RR5
w=0.5u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/cap_cmim.sym} -760 -40 0 0 {name=CBN
model=cap_cmim
w=15u
l=15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/cap_cmim.sym} -460 -300 0 0 {name=CBP
model=cap_cmim
w=15u
l=15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/cap_cmim.sym} 420 30 0 0 {name=CBR
model=cap_cmim
w=15u
l=15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/cap_cmim.sym} 160 30 0 0 {name=CBT
model=cap_cmim
w=15u
l=15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} -760 -70 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -760 -10 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -40 0 0 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} -460 -250 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 0 0 0 {name=l5 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 160 60 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l8 sig_type=std_logic lab=nr}
C {lab_pin.sym} 340 0 0 0 {name=l9 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 420 60 0 0 {name=l10 sig_type=std_logic lab=vss}
