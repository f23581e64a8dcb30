* Lumped coil with a quality factor of q at its working frequency f0
.subckt coil a b l=1n f0=24.12e9 q=12 scale=1
* scale stretches the drawn inductance l; the loss still gives q at f0
.param inductance={l*scale}
* metal resistance of about 1 ohm per nH in series, the rest of the loss in parallel
.param rmetal={inductance*1e9}
.param xl={6.283185307179586*f0*inductance}
.param rparallel={xl/(1/q - rmetal/xl)}
L1 a mid {inductance}
R1 mid b {rmetal}
R2 a b {rparallel}
.ends coil
