cg: conversion gain at three tones across the band, imbalance and DC power
.include ../circuits/doubler.spice
* KLU: Sparse factors the extracted cells' matrix about 14 times slower
.options klu
.param pin=0 fin=12.06e9 band=1 tone=2 tone_delay=0
.param fs={fin + band*((tone==1)*(-185e6) + (tone==3)*190e6)}
.include harness.inc
.include supply.inc

* Routing capacitance at each output for the routing budget (make routing). Both are
* 0 in every sign-off row.
.param cextp=0 cextn=0
Cextp outp 0 {cextp}
Cextn outn 0 {cextn}

* band edges only when band is set; band=0 runs the centre tone at fin alone
.csparam band_edges={band}
Vband bmark 0 {band}

* The tone starts from the operating point and the window opens 2 ns later. vbnr and
* the tail are still recovering from the drive then, but the figures in dB move by
* about 0.02 dB at most against a window that ends 8 ns later.
* Steps stay at or below 1 ps, because gear at 4 ps damps the 12 GHz input resonance
* and reads the gain about 0.4 dB low.
.control
save v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.dp) v(xdut.dn) v(xdut.xmacro.xcore.g1) v(xdut.xmacro.xcore.g2) v(xdut.xmacro.xcore.g3) v(xdut.xmacro.xcore.g4) v(xdut.xmacro.xcore.g5) v(xdut.xmacro.xcore.g6) v(xdut.xmacro.xcore.tail) v(vdd) v(vsup) i(vsup) l.xdut.xl3.l1#branch v(fmark) v(pmark) v(bmark)
foreach index 1 2 3
  if band_edges > 0 | $index = 2
    alterparam tone = $index
    reset
    tran 1p 3.4n 0 1p
    write cg_{$index}.raw v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.dp) v(xdut.dn) v(xdut.xmacro.xcore.g1) v(xdut.xmacro.xcore.g2) v(xdut.xmacro.xcore.g3) v(xdut.xmacro.xcore.g4) v(xdut.xmacro.xcore.g5) v(xdut.xmacro.xcore.g6) v(xdut.xmacro.xcore.tail) v(vdd) v(vsup) i(vsup) l.xdut.xl3.l1#branch v(fmark) v(pmark) v(bmark)
  end
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
