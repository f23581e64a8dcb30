* rising-octave frequency doubler, top level
.include coil.spice
.include doubler_macro.spice

* COIL TOLERANCE
* The chip draws the coils, so their inductance, Q, leads and coupling can be set with
* signoff sim --at. The values here are the nominal circuit.
.param input_scale=1 tank_scale=1 coil_q=12 ; inductance over nominal, Q at f0
.param input_lead=0 tank_lead=0 output_lead=0 ; series inductance in each pin of a pair
.param tank_coupling=0 input_mirror=1 ; k from L1 to L3; 1 for mirror-image L1 and L2, -1 for copies
.param input_coupling=0 ; k from L1 to L2

.subckt doubler inp inn outp outn iref en vdd vss
* series input coils match the 100 ohm source into the gate feeds and gate capacitance
XL1 inp xp_coil coil l=2.0n f0=12.06e9 scale={input_scale} q={coil_q}
XL2 inn xn_coil coil l=2.0n f0=12.06e9 scale={input_scale} q={coil_q}
* output tank across dp and dn, tuned to 24.12 GHz with the drain and load capacitance
XL3 dp_coil dn_coil coil l=0.5n f0=24.12e9 scale={tank_scale} q={coil_q}

* LEADS
Lxp xp_coil xp {input_lead}
Lxn xn_coil xn {input_lead}
Ldp dp_coil dp {tank_lead}
Ldn dn_coil dn {tank_lead}
Loutp outp_pin outp {output_lead}
Loutn outn_pin outn {output_lead}

Xmacro xp xn dp dn outp_pin outn_pin iref en vdd vss doubler_macro
.ends doubler

* COUPLING
* A K element couples inductors of one scope only, and each coil is an instance of its
* own, so the couplings name the coils' inductors flattened under Xdut. They are left
* out while every k is 0, because a deck that places the coils itself (supply_drop) has
* no Xdut.
* With L1 and L2 drawn as mirror images, their antiphase currents induce voltages of one
* sign in L3, so L2 couples with -input_mirror times L1's k.
.if (tank_coupling != 0 || input_coupling != 0)
Ktank1 l.xdut.xl1.l1 l.xdut.xl3.l1 {tank_coupling}
Ktank2 l.xdut.xl2.l1 l.xdut.xl3.l1 {-input_mirror*tank_coupling}
Kinput l.xdut.xl1.l1 l.xdut.xl2.l1 {input_coupling}
.endif
