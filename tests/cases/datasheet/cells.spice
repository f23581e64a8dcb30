* The cells of bench cg
* doubler_core, extracted by Magic
.subckt doubler_core xp xn dp dn outp outn vbn vbp vbnr vtail vdd vss
.ends
* replica_bias
.subckt replica_bias iref vbn vbp vbnr vtail vdd vss
.ends
