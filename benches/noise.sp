noise: additive phase-noise floor at 1 MHz offset, an estimate from .noise at the bias point
.include ../circuits/doubler.spice
.param pin=0 fs=12.06e9 tone_delay=0
.include harness.inc
.include supply.inc
.param ac_in=1

.control
* output noise density 1 MHz above the carrier, devices at their idle bias
* The noise runs first because a save list leaves it no data.
noise v(outp,outn) vsp lin 1 24.121e9 24.121e9
setplot noise1
write noise_density.raw onoise_spectrum

* carrier at 24.12 GHz, 2 ns after the tone starts
save v(outp) v(outn) v(fmark)
tran 1p 3.33n 0 1p
write noise_carrier.raw v(outp) v(outn) v(fmark)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
