* differential source, 50 ohm each side, available power pin
.param amp={sqrt(0.2*10**(pin/10))} ac_in=0
Vsp sp 0 dc 0 ac {ac_in} sin(0 {amp} {fs} {tone_delay} 0 0)
Vsn sn 0 dc 0 sin(0 {amp} {fs} {tone_delay} 0 180)
Rsp sp inp 50
Rsn sn inn 50

* device under test and its 50 ohm loads
Xdut inp inn outp outn iref vdd vdd 0 doubler
Rlp outp 0 50
Rln outn 0 50

* tone and power markers for the post script
Vfin fmark 0 {fs}
Vpin pmark 0 {pin}
