mute: output and supply current with en low and the tone on
.include ../circuits/doubler.spice
* KLU: Sparse factors the extracted cells' matrix about 14 times slower
.options klu
.param pin=0 fs=12.06e9 tone_delay=0 tone_on=1
.include powerdown.inc

Ven ensrc 0 dc 0

* The gates settle on their feeds in about 1 ns; the window is the last 16 periods of 6 ns.
.control
set num_threads=1
save v(outp) v(outn) i(vsup) i(viref) v(fmark) v(pmark)
tran 1p 6n 0 1p
write mute.raw v(outp) v(outn) i(vsup) i(viref) v(fmark) v(pmark)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
