cg_macro: conversion gain at three tones across the band, imbalance and DC power, macro pins only
.include ../circuits/doubler.spice
* KLU: Sparse factors the extracted cells' matrix about 14 times slower
.options klu
.param pin=0 fin=12.06e9 band=1 tone=2 tone_delay=0
.param fs={fin + band*((tone==1)*(-185e6) + (tone==3)*190e6)}
.include harness.inc
.include supply.inc

* band edges only when band is set; band=0 runs the centre tone at fin alone
.csparam band_edges={band}
Vband bmark 0 {band}

* The tone, window and steps are those of the cg bench. The flat extraction of
* doubler_macro renames every net inside it, so only its pins and the coils are saved.
.control
save v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.dp) v(xdut.dn) v(vdd) v(vsup) i(vsup) l.xdut.xl3.l1#branch v(fmark) v(pmark) v(bmark)
foreach index 1 2 3
  if band_edges > 0 | $index = 2
    alterparam tone = $index
    reset
    tran 1p 3.4n 0 1p
    write cg_{$index}.raw v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.dp) v(xdut.dn) v(vdd) v(vsup) i(vsup) l.xdut.xl3.l1#branch v(fmark) v(pmark) v(bmark)
  end
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
