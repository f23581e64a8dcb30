wake_up: en rises with the 0 dBm tone on, settling of the 2f amplitude and the gain after it
.include ../circuits/doubler.spice
* KLU: Sparse factors the extracted cells' matrix about 14 times slower
.options klu
.param pin=0 fs=12.06e9 tone_delay=0 tone_on=1
.include powerdown.inc

* en rises at 1 ns in 100 ps, after the tone has run from the powered-down state
Ven ensrc 0 pwl(0 0 1n 0 1.1n {vdd})

* The post script times the settling from the end of the en edge and takes the gain
* from the last 16 periods, and refuses a record whose 2f amplitude drifts by more than
* 0.1 dB over its last 10 ns. slow_cold settles last (17.2 ns) and drifts too much if the
* run stops at 32 ns, so it runs to 36 ns; against 40 ns the figures move by 0.06 ns and
* 0.002 dB at most.
.control
set num_threads=1
save v(outp) v(outn) v(ensrc)
tran 1p 36n 0 1p
write wake_up.raw v(outp) v(outn) v(ensrc)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
