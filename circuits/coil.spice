* Lumped coil with a quality factor of q at its working frequency f0
.subckt coil a b l=1n f0=24.12e9 q=12
* metal resistance of about 1 ohm per nH in series, the rest of the loss in parallel
.param rmetal={l*1e9}
.param xl={6.283185307179586*f0*l}
.param rparallel={xl/(1/q - rmetal/xl)}
L1 a mid {l}
R1 mid b {rmetal}
R2 a b {rparallel}
.ends coil
