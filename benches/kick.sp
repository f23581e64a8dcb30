kick: decay of a differential and a common-mode output kick with the input off
.include ../circuits/doubler.spice
* KLU: Sparse factors the extracted cells' matrix about 14 times slower
.options klu
.param pin=0 fs=12.06e9 tone_delay=0
.include harness.inc
.param amp=0
.include supply.inc

* 10 mA kicks of 1 ns, 10 dBm peak at the loads
Ikdp 0 outp pulse(0 10m 1n 50p 50p 0.9n 1)
Ikdn outn 0 pulse(0 10m 1n 50p 50p 0.9n 1)
Ikcp 0 outp pulse(0 10m 3n 50p 50p 0.9n 1)
Ikcn 0 outn pulse(0 10m 3n 50p 50p 0.9n 1)

.control
* kick and residual
save v(outp) v(outn)
* Gear at 5 ps shrinks a 23.4 GHz ring to 0.77 of itself each cycle, so steps stay at 1 ps.
tran 1p 55n 0 1p
let output_power = (v(outp)^2 + v(outn)^2)/50
meas tran kick_peak max output_power from=1n to=2n
meas tran residual_w avg output_power from=54n to=55n
let kick_dbm = 10*log10(kick_peak/1e-3)
let residual_dbm = 10*log10(residual_w/1e-3)
print kick_dbm residual_dbm
if kick_dbm < -10
  echo Error: the kick reached the output at only $&kick_dbm dBm, so the bench cannot judge the decay
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
