model: core admittance and pair currents with the drains held

.include {coil}
Vsp sp 0 dc 0 ac 0
Vsn sn 0 dc 0 ac 0 180
Rsp sp inp 50
Rsn sn inn 50
XL1 inp xp coil l={l1:.6g} f0={f1:.6g}
XL2 inn xn coil l={l2:.6g} f0={f2:.6g}
Xcore xp xn dp dn outp outn vbn vbp vbnr vtail vdd vdd 0 doubler_core
Xbias iref vdd vbn_bias vbp_bias vbnr vtail_bias vdd 0 0 vdd 0 replica_bias
Vgn vbn vbn_bias dc 0
Vgp vbp vbp_bias dc 0
Vtl vtail vtail_bias dc 0
Vhp dp 0 dc {dp:.6g} ac 0
Vhn dn 0 dc {dn:.6g} ac 0
Rlp outp 0 50
Rln outn 0 50
{supply}
.control
set appendwrite
{points}
{cpu_time}
.endc
.end
