stability: ring of the tank after a differential kick, input off, each output into rload and cload
.include ../circuits/doubler.spice
* KLU: Sparse factors the extracted cells' matrix about 14 times slower
.options klu
.param rload=1e6 cload=0
.param kick_at=0.5n kick_amps=30m kick_width=10p
.include supply.inc

* input off, 50 ohm source each side
Vsp sp 0 dc 0
Vsn sn 0 dc 0
Rsp sp inp 50
Rsn sn inn 50

Xdut inp inn outp outn iref vdd vdd 0 doubler

* load of each output
Rlp outp 0 {rload}
Rln outn 0 {rload}
Clp outp 0 {cload}
Cln outn 0 {cload}

* The kick goes into the tank, not into the outputs, because a current into open
* outputs would charge the DC blocks by volts. 30 mA for 20 ps swings dp - dn by more
* than 1 V peak to peak even into 25 ohm loads.
Ikick xdut.dn xdut.dp pulse(0 {kick_amps} {kick_at} 5p 5p {kick_width} 1)

* load and kick markers for the post script
Vrload rmark 0 {rload}
Vkick kmark 0 {kick_at}

* The post script judges the decay between two 1 ns windows near the end and
* extrapolates it to 50 ns after the kick. It subtracts the damping that gear adds at
* these steps from the decay, which can only raise the residual.
.control
set num_threads=1
save v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(rmark) v(kmark)
tran 1p 8.5n 0 1p
write stability.raw v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(rmark) v(kmark)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
