model: idle operating point
{top_level}
Vsp sp 0 dc 0
Vsn sn 0 dc 0
Rsp sp inp 50
Rsn sn inn 50
Xdut inp inn outp outn iref vdd vdd 0 doubler
Rlp outp 0 50
Rln outn 0 50
{supply}
.control
op
write idle_op.raw v(xdut.dp) v(xdut.dn) v(xdut.xmacro.vbn) v(xdut.xmacro.vbp) v(xdut.xmacro.vtail) v(vdd)
{cpu_time}
.endc
.end
