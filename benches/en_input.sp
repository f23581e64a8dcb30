en_input: switching threshold and input current of en, swept from vss to vdd with the tone off
.include ../circuits/doubler.spice
.param pin=0 fs=12.06e9 tone_delay=0 tone_on=0
.include powerdown.inc

Ven ensrc 0 dc 0

* The threshold is read at the pin, past the 1 kohm of the source, where enb inside
* replica_bias crosses half the supply.
.csparam supply={vdd}
.control
set num_threads=1
save v(en) v(xdut.xmacro.xbias.enb) i(ven)
dc ven 0 $&supply 2m
let half = supply / 2
meas dc en_threshold_v find v(en) when v(xdut.xmacro.xbias.enb)=half
let en_threshold = en_threshold_v / supply
let input_na = vecmax(abs(i(ven))) * 1e9
echo "en_threshold = $&en_threshold"
echo "en_input_current = $&input_na"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
