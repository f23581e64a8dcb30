* generated from replica_bias.sch by make netlist
.subckt replica_bias iref vbn vbp vbnr vtail vdd vss
*.PININFO iref:I vbn:O vbp:O vbnr:O vtail:O vdd:B vss:B
XMN1 iref iref vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XRN1 iref vbn vss rppd w=0.5u l=8u b=0
XRN2 vbn vss vss rppd w=0.5u l=30u b=0
XMN2 gp iref vss vss sg13_lv_nmos w=6.6u l=0.13u ng=3 as=1.584p ad=1.584p ps=10.24u pd=10.24u
XMP1 gp gp vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2 as=1.496p ad=0.836p ps=10.16u pd=5.16u
XRP1 vdd vbp vss rppd w=0.5u l=30u b=0
XRP2 vbp gp vss rppd w=0.5u l=8u b=0
XMP2 vtail gp vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2 as=1.496p ad=0.836p ps=10.16u pd=5.16u
XMT vtail vtail vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP3 vbnr gp vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2 as=1.496p ad=0.836p ps=10.16u pd=5.16u
XMR5 vbnr vbnr nr vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRR5 nr vss vss rppd w=0.5u l=16u b=0
XCBN vbn vss cap_cmim w=15u l=15u
XCBP vdd vbp cap_cmim w=15u l=15u
XCBR vbnr vss cap_cmim w=15u l=15u
XCBT vtail vss cap_cmim w=15u l=15u
.ends
