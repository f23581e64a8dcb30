wake_up: en rises with the 0 dBm tone on, settling of the 2f amplitude and the gain after it
.include ../circuits/doubler.spice
* KLU: Sparse factors the extracted cells' matrix about 14 times slower
.options klu
.param pin=0 fs=12.06e9 tone_delay=0 tone_on=1
.include powerdown.inc

* en rises at 1 ns in 100 ps, after the tone has run from the powered-down state
Ven ensrc 0 pwl(0 0 1n 0 1.1n {vdd})

* The post script times the settling from the end of the en edge and takes the gain
* from the last 16 periods. At slow_cold the bias still creeps by 0.1 dB over the 10 ns
* after a 20 ns wake-up, so the run goes on to 40 ns.
.control
set num_threads=1
save v(outp) v(outn) v(ensrc)
tran 1p 40n 0 1p
write wake_up.raw v(outp) v(outn) v(ensrc)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
