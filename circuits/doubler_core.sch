v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input DC blocks
about 10x the gate they feed} -1080 -440 0 0 0.3 0.3 {}
T {gate feeds, 1.4 kohm each
R1 || R3 sets the real part of the input match with L1} -1060 -10 0 0 0.3 0.3 {}
T {push-push pairs
2.2 um fingers shared with the replica
M1, M2 10 fingers: the core's 3 mA at 0 dBm inside the 100 fF of each input leg
PMOS 1.8 times the NMOS, where their 2f currents part least with drive} -520 -230 0 0 0.3 0.3 {}
T {negative-resistance load
PMOS pair DC-coupled, NMOS pair
through C7/C8 on the tail
4 fingers each: weak enough that the
tank holds with the outputs open
C7, C8: 4 x 4 um, some 24 fF, a few times the gate of M5
R5, R6: 0.5 x 20 um rppd, about 10 kohm, feed vbnr
without loading the coupled gates at 24 GHz} 230 -290 0 0 0.3 0.3 {}
T {tail, 3 copies of the replica
wide for saturation at 1.08 V
drawn as three rows of 6 fingers} 440 330 0 0 0.3 0.3 {}
T {output DC blocks
1 pF into 50 ohm} 1020 -330 0 0 0.3 0.3 {}
T {dn padding
the PMOS drains load dp more than the NMOS
drains load dn; sized on the extracted core for
the least imbalance over the corners and -3 to +3 dBm} 820 300 0 0 0.3 0.3 {}
T {supply decoupling
C9: 40 x 40 um, some 2.4 pF, below the rows} 1020 -560 0 0 0.3 0.3 {}
N -620 -520 -460 -520 {}
N -460 -520 -200 -520 {}
N -200 -520 180 -520 {}
N 180 -520 620 -520 {}
N 620 -520 960 -520 {}
N -620 520 -460 520 {}
N -460 520 -200 520 {}
N -200 520 400 520 {}
N -1260 -220 -1100 -220 {}
N -1100 -320 -1100 -220 {}
N -1100 -220 -1100 -120 {}
N -1100 -320 -1060 -320 {}
N -1000 -320 -700 -320 {}
N -1100 -120 -1060 -120 {}
N -1000 -120 -700 -120 {}
N -1260 220 -1100 220 {}
N -1100 120 -1100 220 {}
N -1100 220 -1100 320 {}
N -1100 120 -1060 120 {}
N -1000 120 -700 120 {}
N -1100 320 -1060 320 {}
N -1000 320 -700 320 {}
N -460 -520 -460 -420 {}
N -540 -420 -500 -420 {}
N -460 -390 -460 -330 {}
N -200 -520 -200 -420 {}
N -280 -420 -240 -420 {}
N -200 -390 -200 -330 {}
N -460 420 -460 520 {}
N -540 420 -500 420 {}
N -460 330 -460 390 {}
N -200 420 -200 520 {}
N -280 420 -240 420 {}
N -200 330 -200 390 {}
N -460 -330 -200 -330 {}
N -200 -330 180 -330 {}
N -460 330 -200 330 {}
N -200 330 -100 330 {}
N 180 -520 180 -420 {}
N 620 -520 620 -420 {}
N 180 -390 180 -370 {}
N 180 -370 180 -330 {}
N 180 -330 180 -140 {}
N 180 -140 180 10 {}
N 620 -390 620 -350 {}
N 620 -350 620 -120 {}
N 620 -120 620 10 {}
N 220 -420 260 -420 {}
N 260 -420 260 -350 {}
N 260 -350 620 -350 {}
N 540 -420 580 -420 {}
N 540 -420 540 -370 {}
N 180 -370 540 -370 {}
N 100 40 180 40 {}
N 620 40 700 40 {}
N 270 -120 270 -90 {}
N 270 -120 620 -120 {}
N 430 -140 430 -90 {}
N 180 -140 430 -140 {}
N 620 -120 700 -120 {}
N 220 40 270 40 {}
N 270 -30 270 40 {}
N 270 40 270 80 {}
N 430 40 580 40 {}
N 430 -30 430 40 {}
N 430 40 430 80 {}
N 180 70 180 200 {}
N 180 200 400 200 {}
N 400 200 620 200 {}
N 620 70 620 200 {}
N 400 200 400 240 {}
N 400 270 400 520 {}
N 320 270 360 270 {}
N 800 -200 920 -200 {}
N 920 -200 1030 -200 {}
N 1090 -200 1240 -200 {}
N 920 -300 920 -200 {}
N 800 200 920 200 {}
N 920 200 1030 200 {}
N 1090 200 1240 200 {}
N 920 100 920 200 {}
C {ipin.sym} -1260 -220 0 0 {name=p1 lab=xp}
C {ipin.sym} -1260 220 0 0 {name=p2 lab=xn}
C {iopin.sym} 920 -300 0 0 {name=p3 lab=dp}
C {iopin.sym} 920 100 0 0 {name=p4 lab=dn}
C {opin.sym} 1240 -200 0 0 {name=p5 lab=outp}
C {opin.sym} 1240 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -1180 440 0 0 {name=p7 lab=vbn}
C {ipin.sym} -1180 480 0 0 {name=p8 lab=vbp}
C {ipin.sym} -1180 520 0 0 {name=p9 lab=vbnr}
C {ipin.sym} -1180 560 0 0 {name=p10 lab=vtail}
C {iopin.sym} -620 -520 0 1 {name=p11 lab=vdd}
C {iopin.sym} -620 520 0 1 {name=p12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1030 -120 3 0 {name=C1
model=cap_cmim
w=16u
l=16u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/cap_cmim.sym} -1030 320 3 0 {name=C2
model=cap_cmim
w=16u
l=16u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/cap_cmim.sym} -1030 -320 3 0 {name=C3
model=cap_cmim
w=20u
l=20u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/cap_cmim.sym} -1030 120 3 0 {name=C4
model=cap_cmim
w=20u
l=20u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/rsil.sym} -780 -90 0 0 {name=R1
w=0.5u
l=100u
model=rsil
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/rsil.sym} -780 350 0 0 {name=R2
w=0.5u
l=100u
model=rsil
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/rsil.sym} -780 -290 0 0 {name=R3
w=0.5u
l=100u
model=rsil
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/rsil.sym} -780 150 0 0 {name=R4
w=0.5u
l=100u
model=rsil
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 420 0 0 {name=M1
l=0.13u
w=22u
ng=10
model=sg13_lv_nmos
spiceprefix=X
as=4.84p
ad=4.18p
ps=30.8u
pd=25.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 420 0 0 {name=M2
l=0.13u
w=22u
ng=10
model=sg13_lv_nmos
spiceprefix=X
as=4.84p
ad=4.18p
ps=30.8u
pd=25.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -420 0 0 {name=M3
l=0.13u
w=39.6u
ng=18
model=sg13_lv_pmos
spiceprefix=X
as=8.184p
ad=7.524p
ps=51.44u
pd=46.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -420 0 0 {name=M4
l=0.13u
w=39.6u
ng=18
model=sg13_lv_pmos
spiceprefix=X
as=8.184p
ad=7.524p
ps=51.44u
pd=46.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 1 {name=M7
l=0.13u
w=8u
ng=4
model=sg13_lv_pmos
spiceprefix=X
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=M8
l=0.13u
w=8u
ng=4
model=sg13_lv_pmos
spiceprefix=X
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 270 -60 0 0 {name=C7
model=cap_cmim
w=4u
l=4u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/cap_cmim.sym} 430 -60 0 1 {name=C8
model=cap_cmim
w=4u
l=4u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/rppd.sym} 270 110 0 1 {name=R5
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/rppd.sym} 430 110 0 0 {name=R6
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 1 {name=M5
l=0.13u
w=8u
ng=4
model=sg13_lv_nmos
spiceprefix=X
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=M6
l=0.13u
w=8u
ng=4
model=sg13_lv_nmos
spiceprefix=X
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 270 0 0 {name=M9
l=0.5u
w=45u
ng=18
model=sg13_lv_nmos
spiceprefix=X
as=10.8p
ad=8.55p
ps=68.64u
pd=51.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1060 -200 3 0 {name=C5
model=cap_cmim
w=26u
l=26u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/cap_cmim.sym} 1060 200 3 0 {name=C6
model=cap_cmim
w=26u
l=26u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/cap_cmim.sym} 960 -490 0 0 {name=C9
model=cap_cmim
w=40u
l=40u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {sg13g2_pr/cap_cmim.sym} 980 230 0 0 {name=C10
model=cap_cmim
w=5.85u
l=5.85u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} -780 -260 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -700 -320 0 1 {name=l4 sig_type=std_logic lab=g3}
C {lab_pin.sym} -780 -60 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -700 -120 0 1 {name=l7 sig_type=std_logic lab=g1}
C {lab_pin.sym} -780 180 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -700 120 0 1 {name=l11 sig_type=std_logic lab=g4}
C {lab_pin.sym} -780 380 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -700 320 0 1 {name=l14 sig_type=std_logic lab=g2}
C {lab_pin.sym} -540 -420 0 0 {name=l15 sig_type=std_logic lab=g3}
C {lab_pin.sym} -280 -420 0 0 {name=l16 sig_type=std_logic lab=g4}
C {lab_pin.sym} -540 420 0 0 {name=l17 sig_type=std_logic lab=g1}
C {lab_pin.sym} -280 420 0 0 {name=l18 sig_type=std_logic lab=g2}
C {lab_pin.sym} -460 -330 0 0 {name=l19 sig_type=std_logic lab=dp}
C {lab_pin.sym} -100 330 0 1 {name=l20 sig_type=std_logic lab=dn}
C {lab_pin.sym} 100 40 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 40 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -120 0 1 {name=l23 sig_type=std_logic lab=dn}
C {lab_pin.sym} 270 140 0 1 {name=l24 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 430 140 0 0 {name=l25 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 270 40 0 1 {name=l26 sig_type=std_logic lab=g5}
C {lab_pin.sym} 430 40 0 1 {name=l27 sig_type=std_logic lab=g6}
C {lab_pin.sym} 620 200 0 1 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 270 0 0 {name=l29 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 800 -200 0 0 {name=l30 sig_type=std_logic lab=dp}
C {lab_pin.sym} 800 200 0 0 {name=l33 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 260 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -460 0 0 {name=l37 sig_type=std_logic lab=vss}
T {en pull-ups M10, M11: 4 um, 2 fingers
dp and dn settle within about 0.1 us with en low
and the pair costs 0.01 dB of gain with en high} 1360 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -420 0 0 {name=M10
l=0.13u
w=4u
ng=2
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -420 0 0 {name=M11
l=0.13u
w=4u
ng=2
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -390 0 1 {name=l40 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1380 -420 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 -450 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -420 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -390 0 1 {name=l44 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1580 -420 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 -450 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -420 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {ipin.sym} -1180 600 0 0 {name=p13 lab=en}
