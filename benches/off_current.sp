off_current: supply current with en low and the tone off, from a running start
.include ../circuits/doubler.spice
* KLU: Sparse factors the extracted cells' matrix about 14 times slower
.options klu
.param pin=0 fs=12.06e9 tone_delay=0 tone_on=0
.param stop_time=3u edge=10n
.include powerdown.inc

* en falls from the running state
Ven ensrc 0 pwl(0 {vdd} {edge} {vdd} {edge+100p} 0)

* The current is judged over the last microsecond, where it must stay within 10 % of its
* final value. An unsettled current prints no off_current, so the row fails.
.csparam stop_time={stop_time}
.csparam edge={edge}
.control
set num_threads=1
save i(vsup) i(viref)
tran 1n $&stop_time 0 10n
let off = -i(vsup) + i(viref)
let last = length(off) - 1
let final = off[last]
let outside = abs(off - final) gt 0.1 * abs(final)
let settle_ns = (vecmax(outside * time) - edge) * 1e9
let window = time ge (stop_time - 1u)
let deviation = vecmax(window * abs(off - final)) / abs(final)
let flatness_pct = 100 * deviation
let supply_ua = -i(vsup)[last] * 1e6
let iref_ua = i(viref)[last] * 1e6
let off_ua = final * 1e6
echo "off_settle_ns = $&settle_ns"
echo "off_flatness_pct = $&flatness_pct"
echo "off_supply_ua = $&supply_ua"
echo "off_iref_ua = $&iref_ua"
if final > 0
  if deviation le 0.1
    echo "off_current = $&off_ua"
  else
    echo "off current not flat over the last microsecond: no off_current"
  end
else
  echo "off current ends at or below zero: no off_current"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
