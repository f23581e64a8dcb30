Supply drop: core currents against an offset between the supplies of replica_bias and doubler_core
.include ../circuits/doubler.spice

* core on the reference supplies, bias cell on its own, offset by Vsb and Vdb; the
* replicas' own source returns follow the bias cell, so the offset is the one between
* each replica and its core device
Vsup vdd 0 {vdd}
Vdb vdd vddb dc 0
Vsb vssb 0 dc 0
Iref vddb iref 50u
Xcore xp xn dp dn outp outn vbn vbp vbnr vtail vdd vdd 0 doubler_core
Xbias iref vddb vbn vbp vbnr vtail vddb vssb vssb vddb vssb replica_bias
XL1 inp xp coil l=2.0n f0=12.06e9
XL2 inn xn coil l=2.0n f0=12.06e9
XL3 dp dn coil l=0.5n f0=24.12e9
Rsp inp 0 50
Rsn inn 0 50
Rlp outp 0 50
Rln outn 0 50

* Each figure is the current shift in percent for 1 mV, from a central
* difference over +-1 mV: bias vss above the core's, then bias vdd below it.
.control
set num_threads=1
op
let m1 = @n.xcore.xm1.nsg13_lv_nmos[ids]
let m3 = @n.xcore.xm3.nsg13_lv_pmos[ids]
let m9 = @n.xcore.xm9.nsg13_lv_nmos[ids]
let m5 = @n.xcore.xm5.nsg13_lv_nmos[ids]
print m1 m3 m9 m5
set m1 = $&m1 m3 = $&m3 m9 = $&m9 m5 = $&m5

alter vsb dc = 1m
op
let up = @n.xcore.xm1.nsg13_lv_nmos[ids]
set m1_up = $&up
let up = @n.xcore.xm3.nsg13_lv_pmos[ids]
set m3_up = $&up
let up = @n.xcore.xm9.nsg13_lv_nmos[ids]
set m9_up = $&up
let up = @n.xcore.xm5.nsg13_lv_nmos[ids]
set m5_up = $&up
alter vsb dc = -1m
op
let m1_vss_pct_mv = 50 * ($m1_up - @n.xcore.xm1.nsg13_lv_nmos[ids]) / $m1
let m3_vss_pct_mv = 50 * ($m3_up - @n.xcore.xm3.nsg13_lv_pmos[ids]) / $m3
let m9_vss_pct_mv = 50 * ($m9_up - @n.xcore.xm9.nsg13_lv_nmos[ids]) / $m9
let m5_vss_pct_mv = 50 * ($m5_up - @n.xcore.xm5.nsg13_lv_nmos[ids]) / $m5
set m1_vss = $&m1_vss_pct_mv m3_vss = $&m3_vss_pct_mv m9_vss = $&m9_vss_pct_mv m5_vss = $&m5_vss_pct_mv
alter vsb dc = 0

alter vdb dc = 1m
op
let up = @n.xcore.xm1.nsg13_lv_nmos[ids]
set m1_up = $&up
let up = @n.xcore.xm3.nsg13_lv_pmos[ids]
set m3_up = $&up
let up = @n.xcore.xm9.nsg13_lv_nmos[ids]
set m9_up = $&up
let up = @n.xcore.xm5.nsg13_lv_nmos[ids]
set m5_up = $&up
alter vdb dc = -1m
op
let m1_vdd_pct_mv = 50 * ($m1_up - @n.xcore.xm1.nsg13_lv_nmos[ids]) / $m1
let m3_vdd_pct_mv = 50 * ($m3_up - @n.xcore.xm3.nsg13_lv_pmos[ids]) / $m3
let m9_vdd_pct_mv = 50 * ($m9_up - @n.xcore.xm9.nsg13_lv_nmos[ids]) / $m9
let m5_vdd_pct_mv = 50 * ($m5_up - @n.xcore.xm5.nsg13_lv_nmos[ids]) / $m5

* the offset on either supply that moves the most sensitive device by 5 %
compose shifts_vss values $m1_vss $m3_vss $m9_vss $m5_vss
compose shifts_vdd values $&m1_vdd_pct_mv $&m3_vdd_pct_mv $&m9_vdd_pct_mv $&m5_vdd_pct_mv
let vss_drop_5pct_mv = 5 / vecmax(abs(shifts_vss))
let vdd_drop_5pct_mv = 5 / vecmax(abs(shifts_vdd))
echo "m1_vss_pct_mv = $m1_vss"
echo "m3_vss_pct_mv = $m3_vss"
echo "m9_vss_pct_mv = $m9_vss"
echo "m5_vss_pct_mv = $m5_vss"
print m1_vdd_pct_mv m3_vdd_pct_mv m9_vdd_pct_mv m5_vdd_pct_mv
print vss_drop_5pct_mv vdd_drop_5pct_mv
.endc
.end
