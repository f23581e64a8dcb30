function: power-up from a supply ramp, then a 0 dBm tone at 12.06 GHz
.include ../circuits/doubler.spice
* KLU: Sparse factors the extracted cells' matrix about 14 times slower
.options klu
.param pin=0 fs=12.06e9 tone_delay=5n
.include harness.inc

* supply and reference ramp together
Vsup vsup 0 pwl(0 0 5n {vdd})
Lsup vsup vsupl 0.5n
Rsup vsupl vdd 0.5
Iref vsup iref pwl(0 0 5n 50u)

* The post script times the settling of the 2f amplitude from the end of the ramp
* and takes the gain from the last 16 periods, so the run must go on for at least
* 10 ns after the bias has settled. slow_cold settles last (12.3 ns after the ramp) and
* drifts too much if the run stops at 30 ns, so it runs to 34 ns; against 36 ns the
* figures move by 0.02 ns and 0.002 dB at most.
.control
save v(outp) v(outn) v(vsup)
tran 1p 34n 0 1p
write function.raw v(outp) v(outn) v(vsup)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
