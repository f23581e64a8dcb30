* differential source, 50 ohm each side, available power pin, off when tone_on is 0
.param amp={tone_on*sqrt(0.2*10**(pin/10))}
Vsp sp 0 dc 0 sin(0 {amp} {fs} {tone_delay} 0 0)
Vsn sn 0 dc 0 sin(0 {amp} {fs} {tone_delay} 0 180)
Rsp sp inp 50
Rsn sn inn 50

* device under test, its 50 ohm loads, en from 1 kohm
Xdut inp inn outp outn iref en vdd 0 doubler
Rlp outp 0 50
Rln outn 0 50
Ren ensrc en 1k

* tone and power markers for the post script
Vfin fmark 0 {fs}
Vpin pmark 0 {pin}

* supply through 0.5 nH and 0.5 ohm
Vsup vsup 0 {vdd}
Lsup vsup vsupl 0.5n
Rsup vsupl vdd 0.5

* The reference is a PMOS mirror as on the chip: 50 uA into a diode whose source has a
* supply of its own, so that only the output branch counts, through Viref, and the pin
* rises to the rail once nothing sinks it.
Vrsup vref 0 {vdd}
Iref ndiode 0 50u
XMRD ndiode ndiode vref vref sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=22.68u pd=11.9u
XMRO nmirror ndiode vref vref sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=22.68u pd=11.9u
Viref nmirror iref 0
