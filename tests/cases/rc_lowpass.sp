* rc low pass for the raw file reader tests
* Generates rc_lowpass.raw and rc_lowpass_ascii.raw (run: ngspice -b rc_lowpass.sp)
* 1 kohm and 1 pF, driven by a 100 MHz sine

vsrc in 0 dc 0 ac 1 sin(0 1 100meg)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 0.5n 20n
let fin = 100e6
write rc_lowpass.raw v(in) v(out) i(vsrc)
set appendwrite
ac lin 5 10meg 1g
write rc_lowpass.raw v(in) v(out)
unset appendwrite
setplot tran1
set nopadding
set filetype=ascii
write rc_lowpass_ascii.raw v(in) v(out) i(vsrc) fin
.endc

.end
