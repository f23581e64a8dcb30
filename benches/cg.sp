cg: conversion gain at three tones across the band, imbalance and DC power
.include ../circuits/doubler.spice
.param pin=0 fin=12.06e9 band=1 tone=2 tone_delay=0
.param fs={fin + band*((tone==1)*(-185e6) + (tone==3)*190e6)}
.include harness.inc
.include supply.inc

.control
save v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.dp) v(xdut.dn) v(vsup) i(vsup) l.xdut.xl3.l1#branch v(fmark) v(pmark)
foreach index 1 2 3
  alterparam tone = $index
  reset
  tran 1p 11.4n 0 4p
  write cg_{$index}.raw v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(fmark) v(pmark)

  * DC power
  let supply_current = -i(vsup)
  let supply_power = v(vsup)*supply_current
  meas tran pdc_w avg supply_power from=10n to=11.4n
  let pdc_mw = pdc_w*1e3

  * pair balance from the supply and tank currents
  * The tail and bias currents are taken as their idle values, and the idle
  * pair currents as equal, so the figure is good to some tens of uA.
  let tank_current = l.xdut.xl3.l1#branch
  meas tran idd_avg avg supply_current from=10n to=11.4n
  meas tran tank_avg avg tank_current from=10n to=11.4n
  let in_minus_ip_ma = 2e3*((idd_avg - tank_avg) - (supply_current[0] - tank_current[0]))

  * tank offset
  let tank_offset = v(xdut.dp) - v(xdut.dn)
  meas tran offset_avg avg tank_offset from=10n to=11.4n
  let dp_minus_dn_mv = offset_avg*1e3
  print pdc_mw in_minus_ip_ma dp_minus_dn_mv
end
.endc
.end
