fr: fundamental rejection of one mismatch sample at 12.06 GHz
.include ../circuits/doubler.spice
* KLU: Sparse factors the extracted cells' matrix about 14 times slower
.options klu
.param pin=0 fs=12.06e9 tone_delay=0
.include harness.inc
.include supply.inc

* The window opens 3 ns after the tone starts. At 1 ps steps a sample settles to within
* 0.05 dB of a long run by then; at 4 ps the figure scattered by 0.3 dB.
.control
save v(outp) v(outn) v(fmark)
tran 1p 4.33n 0 1p
write fr.raw v(outp) v(outn) v(fmark)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
