* generated from doubler_core.sch by make netlist
.subckt doubler_core xp xn dp dn outp outn vbn vbp vbnr vtail en vdd vss
*.PININFO xp:I xn:I dp:B dn:B outp:O outn:O vbn:I vbp:I vbnr:I vtail:I vdd:B vss:B en:I
XC1 xp g1 cap_cmim w=16u l=16u
XC2 xn g2 cap_cmim w=16u l=16u
XC3 xp g3 cap_cmim w=20u l=20u
XC4 xn g4 cap_cmim w=20u l=20u
XR1 g1 vbn vss rsil w=0.5u l=100u b=0
XR2 g2 vbn vss rsil w=0.5u l=100u b=0
XR3 g3 vbp vss rsil w=0.5u l=100u b=0
XR4 g4 vbp vss rsil w=0.5u l=100u b=0
XM1 dn g1 vss vss sg13_lv_nmos w=22u l=0.13u ng=10 as=4.84p ad=4.18p ps=30.8u pd=25.8u
XM2 dn g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=10 as=4.84p ad=4.18p ps=30.8u pd=25.8u
XM3 dp g3 vdd vdd sg13_lv_pmos w=39.6u l=0.13u ng=18 as=8.184p ad=7.524p ps=51.44u pd=46.44u
XM4 dp g4 vdd vdd sg13_lv_pmos w=39.6u l=0.13u ng=18 as=8.184p ad=7.524p ps=51.44u pd=46.44u
XM7 dp dn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM8 dn dp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XC7 dn g5 cap_cmim w=4u l=4u
XC8 dp g6 cap_cmim w=4u l=4u
XR5 g5 vbnr vss rppd w=0.5u l=20u b=0
XR6 g6 vbnr vss rppd w=0.5u l=20u b=0
XM5 dp g5 tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM6 dn g6 tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM9 tail vtail vss vss sg13_lv_nmos w=45u l=0.5u ng=18 as=10.8p ad=8.55p ps=68.64u pd=51.84u
XC5 dp outp cap_cmim w=26u l=26u
XC6 dn outn cap_cmim w=26u l=26u
XC9 vdd vss cap_cmim w=40u l=40u
XC10 dn vss cap_cmim w=5.85u l=5.85u
XM10 dp en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM11 dn en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends
