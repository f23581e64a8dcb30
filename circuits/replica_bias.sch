v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -440 0 0 {name=p1 lab=iref}
C {ipin.sym} -1100 -480 0 0 {name=p8 lab=en}
C {opin.sym} -1100 -400 0 0 {name=p2 lab=vbn}
C {opin.sym} -1100 -360 0 0 {name=p3 lab=vbp}
C {opin.sym} -1100 -320 0 0 {name=p4 lab=vbnr}
C {opin.sym} -1100 -280 0 0 {name=p5 lab=vtail}
C {iopin.sym} -1100 -240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1100 -200 0 0 {name=p7 lab=vss}
C {iopin.sym} -1100 -160 0 0 {name=p9 lab=vss_m1}
C {iopin.sym} -1100 -120 0 0 {name=p10 lab=vdd_m3}
C {iopin.sym} -1100 -80 0 0 {name=p11 lab=vss_m9}
T {reference diode and mirrors
L 0.5 um against drain-voltage error
MN2, MN4 1:1 and MN3 1.5:1 to MN1
MP2 1:1 and MP4 1.5:1 to MP1} -940 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 200 0 0 {name=MN1
l=0.5u
w=4.4u
ng=4
model=sg13_lv_nmos
spiceprefix=X
as=1.166p
ad=0.836p
ps=8.72u
pd=5.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 200 0 0 {name=MN2
l=0.5u
w=4.4u
ng=4
model=sg13_lv_nmos
spiceprefix=X
as=1.166p
ad=0.836p
ps=8.72u
pd=5.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -200 0 0 {name=MP1
l=0.5u
w=8.8u
ng=4
model=sg13_lv_pmos
spiceprefix=X
as=2.332p
ad=1.672p
ps=15.32u
pd=10.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
T {tail reference
MT: 6 fingers of M9, tail 3 x iref} -540 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=MP2
l=0.5u
w=8.8u
ng=4
model=sg13_lv_pmos
spiceprefix=X
as=2.332p
ad=1.672p
ps=15.32u
pd=10.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=MT
l=0.5u
w=15u
ng=6
model=sg13_lv_nmos
spiceprefix=X
as=3.6p
ad=2.85p
ps=22.88u
pd=17.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} -380 200 0 0 {name=CBT
model=cap_cmim
w=15u
l=15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
T {NMOS replica: 14 fingers of M1 at 75 uA
vbn at 0.95 of its gate voltage, so M1 idles
close to the replica density at every corner} -260 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -200 0 0 {name=MP4
l=0.5u
w=13.2u
ng=6
model=sg13_lv_pmos
spiceprefix=X
as=3.168p
ad=2.508p
ps=20.48u
pd=15.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 200 0 0 {name=MNR
l=0.13u
w=30.8u
ng=14
model=sg13_lv_nmos
spiceprefix=X
as=6.512p
ad=5.852p
ps=41.12u
pd=36.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} -100 60 0 0 {name=RN1
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=RN2_1
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CBN
model=cap_cmim
w=8u
l=8u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
T {PMOS replica: 8 fingers of M3 at 75 uA
vbp at 0.92 of its source-gate voltage} 140 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 200 0 0 {name=MN3
l=0.5u
w=6.6u
ng=6
model=sg13_lv_nmos
spiceprefix=X
as=1.584p
ad=1.254p
ps=11.68u
pd=8.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -200 0 0 {name=MPR
l=0.13u
w=17.6u
ng=8
model=sg13_lv_pmos
spiceprefix=X
as=4.004p
ad=3.344p
ps=25.64u
pd=20.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RP1_1
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=RP2
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CBP
model=cap_cmim
w=8u
l=8u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
T {MP5, MP3 at L 0.13 um for headroom
under vbnr, 100 uA for a fast vbnr} 520 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MN4
l=0.5u
w=4.4u
ng=4
model=sg13_lv_nmos
spiceprefix=X
as=1.166p
ad=0.836p
ps=8.72u
pd=5.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MP5
l=0.13u
w=8.8u
ng=4
model=sg13_lv_pmos
spiceprefix=X
as=2.332p
ad=1.672p
ps=15.32u
pd=10.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=MP3
l=0.13u
w=17.6u
ng=8
model=sg13_lv_pmos
spiceprefix=X
as=4.004p
ad=3.344p
ps=25.64u
pd=20.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
T {MR5: 4 fingers of M5, as M5 has, at the 100 uA of MP3,
near the density of M5 at half the tail
RR5 holds the tail node 0.19 to 0.31 V} 860 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=MR5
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
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=RR5_1
w=2u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=CBR
model=cap_cmim
w=8u
l=8u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
T {CBN CBP CBR: 0.1 pF, small so the bias settles fast
the input DC blocks dominate vbn and vbp
CBT: 0.34 pF on vtail, which the 18 gates of M9
see through their Cgd from the tail node} -260 -420 0 0 0.3 0.3 {}
C {lab_pin.sym} -880 170 0 1 {name=l1 sig_type=std_logic lab=ir}
C {lab_pin.sym} -920 200 0 0 {name=l2 sig_type=std_logic lab=ir}
C {lab_pin.sym} -880 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 170 0 1 {name=l5 sig_type=std_logic lab=gp}
C {lab_pin.sym} -720 200 0 0 {name=l6 sig_type=std_logic lab=ir}
C {lab_pin.sym} -680 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 -170 0 1 {name=l9 sig_type=std_logic lab=gp}
C {lab_pin.sym} -720 -200 0 0 {name=l10 sig_type=std_logic lab=gp}
C {lab_pin.sym} -680 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -170 0 1 {name=l13 sig_type=std_logic lab=vtail}
C {lab_pin.sym} -520 -200 0 0 {name=l14 sig_type=std_logic lab=gp}
C {lab_pin.sym} -480 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 170 0 1 {name=l17 sig_type=std_logic lab=vtail}
C {lab_pin.sym} -520 200 0 0 {name=l18 sig_type=std_logic lab=vtail}
C {lab_pin.sym} -480 230 0 1 {name=l19 sig_type=std_logic lab=vss_m9}
C {lab_pin.sym} -480 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 170 0 1 {name=l21 sig_type=std_logic lab=vtail}
C {lab_pin.sym} -380 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -170 0 1 {name=l23 sig_type=std_logic lab=gn}
C {lab_pin.sym} -240 -200 0 0 {name=l24 sig_type=std_logic lab=gp}
C {lab_pin.sym} -200 -230 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 170 0 1 {name=l27 sig_type=std_logic lab=gn}
C {lab_pin.sym} -240 200 0 0 {name=l28 sig_type=std_logic lab=gn}
C {lab_pin.sym} -200 230 0 1 {name=l29 sig_type=std_logic lab=vss_m1}
C {lab_pin.sym} -200 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 30 0 1 {name=l31 sig_type=std_logic lab=gn}
C {lab_pin.sym} -100 90 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 170 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 230 0 1 {name=l34 sig_type=std_logic lab=rn2_1}
C {lab_pin.sym} 0 170 0 1 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 230 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 170 0 1 {name=l37 sig_type=std_logic lab=gq}
C {lab_pin.sym} 160 200 0 0 {name=l38 sig_type=std_logic lab=ir}
C {lab_pin.sym} 200 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -170 0 1 {name=l41 sig_type=std_logic lab=gq}
C {lab_pin.sym} 160 -200 0 0 {name=l42 sig_type=std_logic lab=gq}
C {lab_pin.sym} 200 -230 0 1 {name=l43 sig_type=std_logic lab=vdd_m3}
C {lab_pin.sym} 200 -200 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -230 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -170 0 1 {name=l46 sig_type=std_logic lab=rp1_1}
C {lab_pin.sym} 300 -90 0 1 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -30 0 1 {name=l48 sig_type=std_logic lab=gq}
C {lab_pin.sym} 400 -230 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -170 0 1 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 170 0 1 {name=l51 sig_type=std_logic lab=gs}
C {lab_pin.sym} 540 200 0 0 {name=l52 sig_type=std_logic lab=ir}
C {lab_pin.sym} 580 230 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -170 0 1 {name=l55 sig_type=std_logic lab=gs}
C {lab_pin.sym} 540 -200 0 0 {name=l56 sig_type=std_logic lab=gs}
C {lab_pin.sym} 580 -230 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -170 0 1 {name=l59 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 740 -200 0 0 {name=l60 sig_type=std_logic lab=gs}
C {lab_pin.sym} 780 -230 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -200 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 30 0 1 {name=l63 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 740 60 0 0 {name=l64 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 780 90 0 1 {name=l65 sig_type=std_logic lab=nr}
C {lab_pin.sym} 780 60 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 170 0 1 {name=l67 sig_type=std_logic lab=nr}
C {lab_pin.sym} 780 230 0 1 {name=l68 sig_type=std_logic lab=rr5_1}
C {lab_pin.sym} 900 -130 0 1 {name=l69 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 900 -70 0 1 {name=l70 sig_type=std_logic lab=vss}
T {power-down: en low opens the reference path,
pulls the NMOS bias nodes to vss and the PMOS ones to vdd
MSI: PMOS, so iref's own swing turns it on at 1.08 V
MSI 4 um, so the 50 uA into the diode drops little across it
pull devices at 1 um: speed matters only at wake-up
MIP 2 um against MIN 1 um puts the en threshold near vdd/2} -940 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 560 0 0 {name=MSI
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
C {sg13g2_pr/sg13_lv_nmos.sym} -700 560 0 0 {name=MDI
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 560 0 0 {name=MUG
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 560 0 0 {name=MUS
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 560 0 0 {name=MUP
l=0.13u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=MDN
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 560 0 0 {name=MDT
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=MDR
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 560 0 0 {name=MIP
l=0.13u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 760 0 0 {name=MIN
l=0.13u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 590 0 1 {name=l201 sig_type=std_logic lab=ir}
C {lab_pin.sym} -920 560 0 1 {name=l202 sig_type=std_logic lab=enb}
C {lab_pin.sym} -880 530 0 1 {name=l203 sig_type=std_logic lab=iref}
C {lab_pin.sym} -880 560 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 530 0 1 {name=l205 sig_type=std_logic lab=ir}
C {lab_pin.sym} -720 560 0 1 {name=l206 sig_type=std_logic lab=enb}
C {lab_pin.sym} -680 590 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 560 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 590 0 1 {name=l209 sig_type=std_logic lab=gp}
C {lab_pin.sym} -520 560 0 1 {name=l210 sig_type=std_logic lab=en}
C {lab_pin.sym} -480 530 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 560 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 590 0 1 {name=l213 sig_type=std_logic lab=gs}
C {lab_pin.sym} -320 560 0 1 {name=l214 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 530 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 560 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 590 0 1 {name=l217 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -120 560 0 1 {name=l218 sig_type=std_logic lab=en}
C {lab_pin.sym} -80 530 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 560 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 530 0 1 {name=l221 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 560 0 1 {name=l222 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 590 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 560 0 1 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 530 0 1 {name=l225 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 280 560 0 1 {name=l226 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 590 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 560 0 1 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 530 0 1 {name=l229 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 480 560 0 1 {name=l230 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 590 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 560 0 1 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 590 0 1 {name=l233 sig_type=std_logic lab=enb}
C {lab_pin.sym} 680 560 0 1 {name=l234 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 530 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 560 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 730 0 1 {name=l237 sig_type=std_logic lab=enb}
C {lab_pin.sym} 680 760 0 1 {name=l238 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 790 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 760 0 1 {name=l240 sig_type=std_logic lab=vss}
T {divider units in series, one instance a segment of the layout
RN: 19 units of 0.5 x 3 um, RP: 13 units of 0.5 x 2.3 um, about 30
and 16 kohm at the kit's typical 260 ohm/sq; the counts set the ratios
and the totals keep each divider's current under the replica's 75 uA} -940 940 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -940 1060 0 0 {name=RN2_2
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -940 1030 0 1 {name=l300 sig_type=std_logic lab=rn2_1}
C {lab_pin.sym} -940 1090 0 1 {name=l301 sig_type=std_logic lab=rn2_2}
C {sg13g2_pr/rppd.sym} -840 1060 0 0 {name=RN2_3
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -840 1030 0 1 {name=l302 sig_type=std_logic lab=rn2_2}
C {lab_pin.sym} -840 1090 0 1 {name=l303 sig_type=std_logic lab=rn2_3}
C {sg13g2_pr/rppd.sym} -740 1060 0 0 {name=RN2_4
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -740 1030 0 1 {name=l304 sig_type=std_logic lab=rn2_3}
C {lab_pin.sym} -740 1090 0 1 {name=l305 sig_type=std_logic lab=rn2_4}
C {sg13g2_pr/rppd.sym} -640 1060 0 0 {name=RN2_5
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -640 1030 0 1 {name=l306 sig_type=std_logic lab=rn2_4}
C {lab_pin.sym} -640 1090 0 1 {name=l307 sig_type=std_logic lab=rn2_5}
C {sg13g2_pr/rppd.sym} -540 1060 0 0 {name=RN2_6
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -540 1030 0 1 {name=l308 sig_type=std_logic lab=rn2_5}
C {lab_pin.sym} -540 1090 0 1 {name=l309 sig_type=std_logic lab=rn2_6}
C {sg13g2_pr/rppd.sym} -440 1060 0 0 {name=RN2_7
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -440 1030 0 1 {name=l310 sig_type=std_logic lab=rn2_6}
C {lab_pin.sym} -440 1090 0 1 {name=l311 sig_type=std_logic lab=rn2_7}
C {sg13g2_pr/rppd.sym} -340 1060 0 0 {name=RN2_8
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -340 1030 0 1 {name=l312 sig_type=std_logic lab=rn2_7}
C {lab_pin.sym} -340 1090 0 1 {name=l313 sig_type=std_logic lab=rn2_8}
C {sg13g2_pr/rppd.sym} -240 1060 0 0 {name=RN2_9
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -240 1030 0 1 {name=l314 sig_type=std_logic lab=rn2_8}
C {lab_pin.sym} -240 1090 0 1 {name=l315 sig_type=std_logic lab=rn2_9}
C {sg13g2_pr/rppd.sym} -140 1060 0 0 {name=RN2_10
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -140 1030 0 1 {name=l316 sig_type=std_logic lab=rn2_9}
C {lab_pin.sym} -140 1090 0 1 {name=l317 sig_type=std_logic lab=rn2_10}
C {sg13g2_pr/rppd.sym} -40 1060 0 0 {name=RN2_11
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -40 1030 0 1 {name=l318 sig_type=std_logic lab=rn2_10}
C {lab_pin.sym} -40 1090 0 1 {name=l319 sig_type=std_logic lab=rn2_11}
C {sg13g2_pr/rppd.sym} 60 1060 0 0 {name=RN2_12
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 60 1030 0 1 {name=l320 sig_type=std_logic lab=rn2_11}
C {lab_pin.sym} 60 1090 0 1 {name=l321 sig_type=std_logic lab=rn2_12}
C {sg13g2_pr/rppd.sym} 160 1060 0 0 {name=RN2_13
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 160 1030 0 1 {name=l322 sig_type=std_logic lab=rn2_12}
C {lab_pin.sym} 160 1090 0 1 {name=l323 sig_type=std_logic lab=rn2_13}
C {sg13g2_pr/rppd.sym} 260 1060 0 0 {name=RN2_14
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 260 1030 0 1 {name=l324 sig_type=std_logic lab=rn2_13}
C {lab_pin.sym} 260 1090 0 1 {name=l325 sig_type=std_logic lab=rn2_14}
C {sg13g2_pr/rppd.sym} 360 1060 0 0 {name=RN2_15
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 360 1030 0 1 {name=l326 sig_type=std_logic lab=rn2_14}
C {lab_pin.sym} 360 1090 0 1 {name=l327 sig_type=std_logic lab=rn2_15}
C {sg13g2_pr/rppd.sym} 460 1060 0 0 {name=RN2_16
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 460 1030 0 1 {name=l328 sig_type=std_logic lab=rn2_15}
C {lab_pin.sym} 460 1090 0 1 {name=l329 sig_type=std_logic lab=rn2_16}
C {sg13g2_pr/rppd.sym} 560 1060 0 0 {name=RN2_17
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 560 1030 0 1 {name=l330 sig_type=std_logic lab=rn2_16}
C {lab_pin.sym} 560 1090 0 1 {name=l331 sig_type=std_logic lab=rn2_17}
C {sg13g2_pr/rppd.sym} 660 1060 0 0 {name=RN2_18
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 660 1030 0 1 {name=l332 sig_type=std_logic lab=rn2_17}
C {lab_pin.sym} 660 1090 0 1 {name=l333 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -940 1220 0 0 {name=RP1_2
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -940 1190 0 1 {name=l334 sig_type=std_logic lab=rp1_1}
C {lab_pin.sym} -940 1250 0 1 {name=l335 sig_type=std_logic lab=rp1_2}
C {sg13g2_pr/rppd.sym} -840 1220 0 0 {name=RP1_3
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -840 1190 0 1 {name=l336 sig_type=std_logic lab=rp1_2}
C {lab_pin.sym} -840 1250 0 1 {name=l337 sig_type=std_logic lab=rp1_3}
C {sg13g2_pr/rppd.sym} -740 1220 0 0 {name=RP1_4
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -740 1190 0 1 {name=l338 sig_type=std_logic lab=rp1_3}
C {lab_pin.sym} -740 1250 0 1 {name=l339 sig_type=std_logic lab=rp1_4}
C {sg13g2_pr/rppd.sym} -640 1220 0 0 {name=RP1_5
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -640 1190 0 1 {name=l340 sig_type=std_logic lab=rp1_4}
C {lab_pin.sym} -640 1250 0 1 {name=l341 sig_type=std_logic lab=rp1_5}
C {sg13g2_pr/rppd.sym} -540 1220 0 0 {name=RP1_6
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -540 1190 0 1 {name=l342 sig_type=std_logic lab=rp1_5}
C {lab_pin.sym} -540 1250 0 1 {name=l343 sig_type=std_logic lab=rp1_6}
C {sg13g2_pr/rppd.sym} -440 1220 0 0 {name=RP1_7
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -440 1190 0 1 {name=l344 sig_type=std_logic lab=rp1_6}
C {lab_pin.sym} -440 1250 0 1 {name=l345 sig_type=std_logic lab=rp1_7}
C {sg13g2_pr/rppd.sym} -340 1220 0 0 {name=RP1_8
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -340 1190 0 1 {name=l346 sig_type=std_logic lab=rp1_7}
C {lab_pin.sym} -340 1250 0 1 {name=l347 sig_type=std_logic lab=rp1_8}
C {sg13g2_pr/rppd.sym} -240 1220 0 0 {name=RP1_9
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -240 1190 0 1 {name=l348 sig_type=std_logic lab=rp1_8}
C {lab_pin.sym} -240 1250 0 1 {name=l349 sig_type=std_logic lab=rp1_9}
C {sg13g2_pr/rppd.sym} -140 1220 0 0 {name=RP1_10
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -140 1190 0 1 {name=l350 sig_type=std_logic lab=rp1_9}
C {lab_pin.sym} -140 1250 0 1 {name=l351 sig_type=std_logic lab=rp1_10}
C {sg13g2_pr/rppd.sym} -40 1220 0 0 {name=RP1_11
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -40 1190 0 1 {name=l352 sig_type=std_logic lab=rp1_10}
C {lab_pin.sym} -40 1250 0 1 {name=l353 sig_type=std_logic lab=rp1_11}
C {sg13g2_pr/rppd.sym} 60 1220 0 0 {name=RP1_12
w=0.5u
l=2.3u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 60 1190 0 1 {name=l354 sig_type=std_logic lab=rp1_11}
C {lab_pin.sym} 60 1250 0 1 {name=l355 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} -940 1380 0 0 {name=RR5_2
w=2u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -940 1350 0 1 {name=l356 sig_type=std_logic lab=rr5_1}
C {lab_pin.sym} -940 1410 0 1 {name=l357 sig_type=std_logic lab=rr5_2}
C {sg13g2_pr/rppd.sym} -840 1380 0 0 {name=RR5_3
w=2u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} -840 1350 0 1 {name=l358 sig_type=std_logic lab=rr5_2}
C {lab_pin.sym} -840 1410 0 1 {name=l359 sig_type=std_logic lab=vss}
