* rising-octave doubler macro: doubler_core and replica_bias joined, the coils outside
.include doubler_core.spice
.include replica_bias.spice

.subckt doubler_macro xp xn dp dn outp outn iref en vdd vss
Xcore xp xn dp dn outp outn vbn vbp vbnr vtail en vdd vss doubler_core
* The replicas' sources return on lines of their own to the source bands of M1/M2,
* M3/M4 and M9, so they join the supplies here and not inside replica_bias.
Xbias iref en vbn vbp vbnr vtail vdd vss vss vdd vss replica_bias
.ends doubler_macro
