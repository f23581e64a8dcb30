* rising-octave frequency doubler, top level
.include coil.spice
.include doubler_macro.spice

.subckt doubler inp inn outp outn iref en vdd vss
* series input coils match the 100 ohm source into the gate feeds and gate capacitance
XL1 inp xp coil l=2.0n f0=12.06e9
XL2 inn xn coil l=2.0n f0=12.06e9
* output tank across dp and dn, tuned to 24.12 GHz with the drain and load capacitance
XL3 dp dn coil l=0.5n f0=24.12e9
Xmacro xp xn dp dn outp outn iref en vdd vss doubler_macro
.ends doubler
