* generated from replica_bias.sch by make netlist
.subckt replica_bias iref en vbn vbp vbnr vtail vdd vss vss_m1 vdd_m3 vss_m9
*.PININFO iref:I en:I vbn:O vbp:O vbnr:O vtail:O vdd:B vss:B vss_m1:B vdd_m3:B vss_m9:B
XMN1 ir ir vss vss sg13_lv_nmos w=4.4u l=0.5u ng=4 as=1.166p ad=0.836p ps=8.72u pd=5.92u
XMN2 gp ir vss vss sg13_lv_nmos w=4.4u l=0.5u ng=4 as=1.166p ad=0.836p ps=8.72u pd=5.92u
XMP1 gp gp vdd vdd sg13_lv_pmos w=8.8u l=0.5u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u
XMP2 vtail gp vdd vdd sg13_lv_pmos w=8.8u l=0.5u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u
XMT vtail vtail vss_m9 vss sg13_lv_nmos w=15u l=0.5u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
XCBT vtail vss cap_cmim w=15u l=15u
XMP4 gn gp vdd vdd sg13_lv_pmos w=13.2u l=0.5u ng=6 as=3.168p ad=2.508p ps=20.48u pd=15.48u
XMNR gn gn vss_m1 vss sg13_lv_nmos w=30.8u l=0.13u ng=14 as=6.512p ad=5.852p ps=41.12u pd=36.12u
XRN1 gn vbn vss rppd w=0.5u l=3u b=0
XRN2_1 vbn rn2_1 vss rppd w=0.5u l=3u b=0
XCBN vbn vss cap_cmim w=8u l=8u
XMN3 gq ir vss vss sg13_lv_nmos w=6.6u l=0.5u ng=6 as=1.584p ad=1.254p ps=11.68u pd=8.88u
XMPR gq gq vdd_m3 vdd sg13_lv_pmos w=17.6u l=0.13u ng=8 as=4.004p ad=3.344p ps=25.64u pd=20.64u
XRP1_1 vdd rp1_1 vss rppd w=0.5u l=2.3u b=0
XRP2 vbp gq vss rppd w=0.5u l=2.3u b=0
XCBP vdd vbp cap_cmim w=8u l=8u
XMN4 gs ir vss vss sg13_lv_nmos w=4.4u l=0.5u ng=4 as=1.166p ad=0.836p ps=8.72u pd=5.92u
XMP5 gs gs vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u
XMP3 vbnr gs vdd vdd sg13_lv_pmos w=17.6u l=0.13u ng=8 as=4.004p ad=3.344p ps=25.64u pd=20.64u
XMR5 vbnr vbnr nr vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XRR5_1 nr rr5_1 vss rppd w=2u l=9.5u b=0
XCBR vbnr vss cap_cmim w=8u l=8u
XMSI ir enb iref vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMDI ir enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUG gp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUS gs en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUP vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDT vtail enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDR vbnr enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRN2_2 rn2_1 rn2_2 vss rppd w=0.5u l=3u b=0
XRN2_3 rn2_2 rn2_3 vss rppd w=0.5u l=3u b=0
XRN2_4 rn2_3 rn2_4 vss rppd w=0.5u l=3u b=0
XRN2_5 rn2_4 rn2_5 vss rppd w=0.5u l=3u b=0
XRN2_6 rn2_5 rn2_6 vss rppd w=0.5u l=3u b=0
XRN2_7 rn2_6 rn2_7 vss rppd w=0.5u l=3u b=0
XRN2_8 rn2_7 rn2_8 vss rppd w=0.5u l=3u b=0
XRN2_9 rn2_8 rn2_9 vss rppd w=0.5u l=3u b=0
XRN2_10 rn2_9 rn2_10 vss rppd w=0.5u l=3u b=0
XRN2_11 rn2_10 rn2_11 vss rppd w=0.5u l=3u b=0
XRN2_12 rn2_11 rn2_12 vss rppd w=0.5u l=3u b=0
XRN2_13 rn2_12 rn2_13 vss rppd w=0.5u l=3u b=0
XRN2_14 rn2_13 rn2_14 vss rppd w=0.5u l=3u b=0
XRN2_15 rn2_14 rn2_15 vss rppd w=0.5u l=3u b=0
XRN2_16 rn2_15 rn2_16 vss rppd w=0.5u l=3u b=0
XRN2_17 rn2_16 rn2_17 vss rppd w=0.5u l=3u b=0
XRN2_18 rn2_17 vss vss rppd w=0.5u l=3u b=0
XRP1_2 rp1_1 rp1_2 vss rppd w=0.5u l=2.3u b=0
XRP1_3 rp1_2 rp1_3 vss rppd w=0.5u l=2.3u b=0
XRP1_4 rp1_3 rp1_4 vss rppd w=0.5u l=2.3u b=0
XRP1_5 rp1_4 rp1_5 vss rppd w=0.5u l=2.3u b=0
XRP1_6 rp1_5 rp1_6 vss rppd w=0.5u l=2.3u b=0
XRP1_7 rp1_6 rp1_7 vss rppd w=0.5u l=2.3u b=0
XRP1_8 rp1_7 rp1_8 vss rppd w=0.5u l=2.3u b=0
XRP1_9 rp1_8 rp1_9 vss rppd w=0.5u l=2.3u b=0
XRP1_10 rp1_9 rp1_10 vss rppd w=0.5u l=2.3u b=0
XRP1_11 rp1_10 rp1_11 vss rppd w=0.5u l=2.3u b=0
XRP1_12 rp1_11 vbp vss rppd w=0.5u l=2.3u b=0
XRR5_2 rr5_1 rr5_2 vss rppd w=2u l=9.5u b=0
XRR5_3 rr5_2 vss vss rppd w=2u l=9.5u b=0
.ends
