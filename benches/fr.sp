fr: fundamental rejection of one mismatch sample at 12.06 GHz
.include ../circuits/doubler.spice
.param pin=0 fs=12.06e9 tone_delay=0
.include harness.inc
.include supply.inc

.control
save v(outp) v(outn) v(fmark)
tran 1p 6.33n 0 4p
write fr.raw v(outp) v(outn) v(fmark)
.endc
.end
