# DEVICE SIZES
# One entry a matched pair (M1 stands for M1 and M2, C1 for C1 and C2, R5 for
# R5 and R6): finger width, length and fingers of MOS, plate sides of cmim,
# width and length of resistors, in um as in circuits/doubler_core.sch.
set size {
    M1  {w 2.2 l 0.13 nf 10}
    M3  {w 2.2 l 0.13 nf 18}
    M5  {w 2.0 l 0.13 nf 4}
    M7  {w 2.0 l 0.13 nf 4}
    M9  {w 2.5 l 0.5  nf 18}
    C1  {w 16 l 16}
    C3  {w 20 l 20}
    C5  {w 26 l 26}
    C7  {w 4 l 4}
    C9  {w 40 l 40}
    C10 {w 5.85 l 5.85}
    R1  {w 0.5 l 100}
    R3  {w 0.5 l 100}
    R5  {w 0.5 l 20}
}

set root [file dirname [file dirname [file normalize [info script]]]]
set gds $root/build/layout/doubler_core.gds

# FLOORPLAN
# The core is mirrored about x = 0: dp, xp and the odd-numbered halves of
# each pair's wiring on the left, dn and xn on the right.
# M9 keeps the 2.5 um fingers of its replica, because wider fingers shift the
# 3:1 mirror by 16 to 45 percent. Its three rows of 6 stay clear of C7 and
# C8. One lies between M5 and M1, and two lie below the PMOS rows, outside the
# span of the dp and dn trunks.
set trunk 3.0         ;# dp and dn verticals, metal4
set vddx 4.8          ;# vdd verticals over the PMOS rows
set vssx 6.4          ;# vss verticals, top to C9
set wide 0.24         ;# metal4 space beside lines wider than 0.39 um over 1 um (Mn.e)
set rowy {M3 0 M7 4.2 M5 9.6 M9 {-10.25 -5.75 13.9} M1 18.3}
set tapy {n {-2.1 2.1 6.2} p {-12.55 -8.05 -3.55 7.6 11.6 16.1 20.4}}
set ptap 7.3          ;# half width of the p taps
set blocktop 22.6     ;# dp and dn leave the trunks for C5 and C6 here
set inner 8.5         ;# inner edge of C7 and C8
set column 26.5       ;# inner edge of the input-cap column
set vtailx -7.5       ;# vtail vertical
set feeds {R3 49.2 R1 52.4}   ;# x of the gate piece of each folded feed
set busdepth {vbn 6.3 vbp 7.9 vbnr 9.5 en 12.7}   ;# below the bottom plate of C9
set enx 10.6          ;# en verticals on metal2
set busx 56.0

# HELPERS
set top doubler_core
source [file join [file dirname [info script]] helpers.tcl]

# BUILD
cellname create doubler_core
load doubler_core
set gate {}
set band {}
set ends {}
set rows {}
set made {}

row M3 pmos vdd [abba [param M3 nf] 1] {A {drain dp side top} B {drain dp side bottom}} {vdd dp} 50
# The en pull-ups M10 (dp) and M11 (dn) take the place of the load row's dummies.
row M7 pmos vdd PP[string range [abba [param M7 nf] 2] 1 end-1]NN \
    {A {drain dp side top} B {drain dn side bottom} P {drain dp side bottom} N {drain dn side bottom}} {dp vdd dn} 75
row M5 nmos tail [abba [param M5 nf] 2] {A {drain dp side top} B {drain dn side bottom}} {dp tail dn} 75
row M9 nmos vss [string repeat T [expr {[param M9 nf] / [llength [dict get $rowy M9]]}]] {T {drain tail side top}} {tail vss} 100
row M1 nmos vss [abba [param M1 nf] 1] {A {drain dn side top} B {drain dn side bottom}} {dn vss} 50

# WELL AND SUBSTRATE TIES
set y1 [dict get $rowy M3]
set y2 [dict get $rowy M7]
rect nwell -11.5 [expr {$y1-2.65}] 11.5 [expr {$y2+2.5}]
foreach y [dict get $tapy n] {
    set x [expr {$y > $y2 ? 6.5 : 10.5}]
    tap n -$x $x $y
    foreach side {-1 1} {stack 1 4 [expr {$side*$vddx}] $y}
}
foreach y [dict get $tapy p] {
    tap p -$ptap $ptap $y
    foreach side {-1 1} {stack 1 4 [expr {$side*$vssx}] $y}
}

# VERTICALS ON METAL4
# A load gate strap shorter than the trunk spacing continues on metal3 to its trunk.
proc reach {key x} {
    set y [dict get $::gate $key]
    lassign [dict get $::ends $key] x1 x2
    if {$x >= $x1 - 0.1 && $x <= $x2 + 0.1} {
        stack 2 4 $x $y
        return
    }
    set end [expr {$x < $x1 ? $x1 : $x2}]
    via 2 $end $y
    rect m3 [expr {min($end, $x) - 0.1}] [expr {$y-0.13}] [expr {max($end, $x) + 0.1}] [expr {$y+0.13}]
    via 3 $x $y
}
set c9top [expr {[tcl::mathfunc::min {*}[dict get $tapy n] {*}[dict get $tapy p]] - 3.4}]
foreach side {-1 1} {
    set x [expr {$side*$trunk}]
    rect m4 [expr {$x-0.4}] [expr {$y1-0.95}] [expr {$x+0.4}] [expr {$blocktop+0.45}]
    if {$side < 0} {
        tie $x [band M3 dp]
        tie $x [band M7 dp]
        tie $x [band M5 dp]
        reach M7B $x
    } else {
        tie $x [band M7 dn]
        tie $x [band M5 dn]
        tie $x [band M1 dn]
        reach M7A $x
    }

    set x [expr {$side*$vddx}]
    rect m4 [expr {$x-0.4}] [expr {$c9top+1.0}] [expr {$x+0.4}] [expr {[lindex [dict get $tapy n] end]+0.2}]
    tie $x [band M3 vdd]
    tie $x [band M7 vdd]

    set x [expr {$side*$vssx}]
    rect m4 [expr {$x-0.4}] [expr {$c9top-0.6}] [expr {$x+0.4}] [expr {[lindex [dict get $tapy p] end]+1.8}]
    foreach name [dict get $rows M9] {tie $x [band $name vss]}
    tie $x [band M1 vss]
    via 4 $x [expr {$c9top-0.3}]
}

# tail, from the lower M9 rows through M5 to the upper one
set spans [list [band M5 tail]]
foreach name [dict get $rows M9] {lappend spans [band $name tail]}
set edges [join $spans]
rect m4 -0.4 [expr {[tcl::mathfunc::min {*}$edges]-0.05}] 0.4 [expr {[tcl::mathfunc::max {*}$edges]+0.05}]
foreach span $spans {tie 0 $span}

# SUPPLY STRAPS
# M1 and M2 return through a TopMetal2 plate over the rows, and the PMOS rows take
# vdd from a TopMetal1 plate whose legs join the top plate of C9. The source band of
# each heavy row meets wide metal4 pads through via3 arrays along the band, and the
# pads rise through via4 and TopVia1 arrays to the top metals. The M9 rows carry
# the tail alone and keep their vss verticals.
proc pads {key net spans {above 0.0}} {
    lassign [band $key $net] low high
    foreach span $spans {
        lassign $span x1 x2
        rect m4 $x1 [expr {$low-0.1}] $x2 [expr {$high+0.1+$above}]
        via 3 [expr {($x1+$x2)/2.0}] [expr {($low+$high)/2.0}] [expr {($x2-$x1)/2.0-0.05}] [expr {($high-$low)/2.0}]
    }
}
proc array4 {x1 y1 x2 y2} {
    via 4 [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] [expr {($x2-$x1)/2.0-0.05}] [expr {($y2-$y1)/2.0-0.05}]
}
# The pads and bars stand the space beside wide metal from the 0.8 um trunks and vss
# verticals. The outer pads of M1 and M2 reach 20 nm past their vss verticals, which
# keeps them at 8 via3 and 16 via4 cuts.
set padin [expr {$trunk + 0.4 + $wide}]
set sides [list [list [expr {-$vssx-0.42}] -$padin] [list $padin [expr {$vssx+0.42}]]]

# vss of M1 and M2, either side of the dp and dn trunks, with the return of MNR beside them
lassign [band M1 vss] low high
set m1pads [list {*}$sides [list [expr {-($trunk-0.4-$wide)}] 0.58]]
pads M1 vss $m1pads 0.6
foreach span $m1pads {array4 [lindex $span 0] [expr {$low-0.1}] [lindex $span 1] [expr {$high+0.7}]}
set m1y [expr {($low + $high) / 2.0 + 0.3}]
rect m5 -6.8 [expr {$m1y-1.3}] 6.8 [expr {$m1y+1.4}]
via 5 0 $m1y 6.4 1.1
rect m6 -7.0 [expr {$m1y-1.6}] 7.0 [expr {$m1y+1.8}]
via 6 0 $m1y 6.5 1.0
rect m7 -8.0 -30.0 8.0 [expr {$m1y+1.8}]

# vdd of the PMOS rows, one metal4 bar a side from the M3 band to the M7 band
set barout [expr {$vssx - 0.4 - $wide}]
set bars [list [list -$barout -$padin] [list $padin $barout]]
pads M3 vdd $bars
pads M7 vdd $bars
set low [expr {[lindex [band M3 vdd] 0] - 0.1}]
set high [expr {[lindex [band M7 vdd] 1] + 0.1}]
foreach span $bars {
    lassign $span x1 x2
    rect m4 $x1 $low $x2 $high
    array4 $x1 $low $x2 $high
}
rect m5 -5.78 $low 5.78 $high
via 5 0 [expr {($low+$high)/2.0}] 5.4 [expr {($high-$low)/2.0-0.2}]
rect m6 -7.0 -1.8 7.0 5.6
foreach side {-1 1} {rect m6 [expr {$side*3.8}] [expr {$c9top+2.0}] [expr {$side*5.7}] -1.8}

# REPLICA RETURNS
# The source lines of MNR, MPR and MT from replica_bias land here, each on the band
# of the device it copies, on a via3 array that carries no core current. The macro
# brings each line up its own metal4 column: x 0.9 to 2.1 for MNR, -2.1 to -0.9 for
# MPR and 7.2 to 8.4 for MT.
pads M1 vss {{0.8 2.38}}
pads M3 vdd {{-2.38 -0.62}}
lassign [band M9.1 vss] low high
rect m3 7.0 [expr {$low-0.05}] 8.45 [expr {$high+0.05}]
pads M9.1 vss {{7.3 8.3}}

# SUPPLY DECOUPLING
cap C9 0 [expr {$c9top - [half C9 l]}]
set c9stack [expr {$c9top + 1.5}]
rect m6 -5.7 [expr {$c9top-1.0}] 5.7 [expr {$c9stack+0.82}]
foreach side {-1 1} {stack 4 6 [expr {$side*$vddx}] $c9stack}
set bus {}
foreach {net depth} $busdepth {dict set bus $net [expr {$c9top - 2*[half C9 l] - $depth}]}

# OUTPUT BLOCKS AND LOAD COUPLING
# C5/C6 sit over the trunk ends, C8/C7 beside the load pair. Both are fed on
# TopMetal1 from a stack at the trunk, so the dp and dn routes stay mirrored.
# C3/C4 are level with the M3/M4 row and C1/C2 above them, which C5/C6 clear.
set y3 [dict get $rowy M3]
set y1 [expr {$y3 + [half C3 l] + 2.0 + [half C1 l]}]
set c5bottom [expr {max($blocktop + 4.4, $y1 + [half C1 l] + 0.6)}]
set yload [expr {([dict get $gate M3A] + [dict get $gate M1B]) / 2.0}]
foreach side {-1 1} {
    set x [expr {$side*$trunk}]
    cap C5 [expr {$side*($trunk - 1.8 + [half C5 w])}] [expr {$c5bottom + [half C5 l]}]
    stack 4 6 $x $blocktop
    rect m6 [expr {$x-0.82}] [expr {$blocktop-0.82}] [expr {$x+0.82}] [expr {$c5bottom+2.0}]

    cap C7 [expr {$side*($inner + [half C7 w])}] $yload
    stack 4 6 $x $yload
    rect m6 [expr {$x-$side*0.82}] [expr {$yload-0.82}] [expr {$side*($inner + 1.5)}] [expr {$yload+0.82}]
}

# dn padding above C7, its bottom plate to vss
set c10 [list [expr {$inner + [half C10 w]}] [expr {$yload + [half C7 l] + 0.6 + [half C10 l]}]]
cap C10 {*}$c10
lassign $c10 cx cy
rect m6 [expr {$cx-1.0}] [expr {$yload}] [expr {$cx+1.0}] $cy
rect m5 $vssx [expr {$cy-0.5}] [expr {$cx}] [expr {$cy+0.5}]
via 4 $vssx $cy

# GATE NETS
# Each gate strap leaves its row on metal3 from its outer end and ends in a
# stack onto the near edge of its block's bottom plate. The feed's gate head
# joins the same net, and every bias head meets its bus along the bottom.
proc exit {key side x2} {
    set y [dict get $::gate $key]
    set x1 [lindex [dict get $::ends $key] [expr {$side > 0}]]
    via 2 $x1 $y
    rect m3 $x1 [expr {$y-0.13}] $x2 [expr {$y+0.13}]
    return $y
}
proc plate {x y} {stack 3 5 $x $y}
proc head {x y} {
    via 2 $x $y
    rect m2 [expr {$x-0.3}] [expr {$y-0.15}] [expr {$x+0.3}] [expr {$y+0.15}]
}
proc drop {layer x from to} {
    rect $layer [expr {$x-0.18}] $from [expr {$x+0.18}] $to
    via 2 $x $to 0.1 0.15
}

foreach {net y} $bus {
    rect m3 -$busx [expr {$y-0.25}] $busx [expr {$y+0.25}]
    pin $net m3 [expr {-$busx+0.3}] $y
}

foreach side {-1 1} {
    set gA [expr {$side < 0 ? "A" : "B"}]

    # input blocks and the xp or xn bridge
    cap C1 [expr {$side*($column + [half C1 w])}] $y1
    cap C3 [expr {$side*($column + [half C3 w])}] $y3
    set xbridge [expr {$side*($column + 8.0)}]
    rect m6 [expr {$xbridge-2.5}] $y3 [expr {$xbridge+2.5}] $y1
    pin [expr {$side < 0 ? "xp" : "xn"}] m6 $xbridge [expr {$y3 + [half C3 l] + 1.0}]

    set near [expr {$side*($column + 0.3)}]
    foreach key [list M1$gA M3$gA] {
        plate $near [exit $key $side $near]
    }

    # Feeds are folded in two rsil pieces in series, which LVS merges, so
    # that the gate head sits at the far edge of its block and the bias end
    # leaves on metal2 for the bus.
    foreach {name x} $feeds {
        set plate C[string index $name 1]
        set y [dict get $gate M[string index $name 1]$gA]
        set xa [expr {$side*$x}]
        set xb [expr {$side*($x + 1.2)}]
        set bottom [res $name rsil $xa $y 2]
        res $name rsil $xb $y 2
        set far [expr {$side*($column + 2*[half $plate w] - 0.3)}]
        head $xa $y
        rect m3 $xa [expr {$y-0.13}] $far [expr {$y+0.13}]
        plate $far $y
        rect m2 $xa [expr {$bottom-0.145}] $xb [expr {$bottom+0.145}]
        set xd [expr {$xb + $side*0.9}]
        rect m2 $xb [expr {$y-0.145}] $xd [expr {$y+0.145}]
        drop m2 $xd $y [dict get $bus [expr {$name eq "R1" ? "vbn" : "vbp"}]]
    }
}

# LOAD GATES
# g5 and g6 leave the M5/M6 straps for C7 and C8, and continue under the
# plate to the top head of their rppd feed.
foreach side {-1 1} key {M5B M5A} {
    set xr [expr {$side*($column - 1.4)}]
    set y [exit $key $side $xr]
    plate [expr {$side*($inner + 0.3)}] $y
    set bottom [res R5 rppd $xr $y]
    head $xr $y
    drop m2 $xr $bottom [dict get $bus vbnr]
}

# TAIL BIAS
foreach name [dict get $rows M9] {
    set y [exit ${name}T -1 $vtailx]
    via 3 $vtailx $y
}
rect m4 [expr {$vtailx-0.4}] [expr {[dict get $bus vbnr] - 1.6}] [expr {$vtailx+0.4}] $y
pin vtail m4 $vtailx [expr {[dict get $bus vbnr] - 1.3}]

# PULL-UP GATES
# The gate straps of M10 and M11 continue outwards on metal2 and drop to the en bus.
foreach side {-1 1} key {M7P M7N} {
    set y [dict get $gate $key]
    lassign [dict get $ends $key] x1 x2
    set x [expr {$side < 0 ? $x1 : $x2}]
    rect m2 $x [expr {$y-0.145}] [expr {$side*$enx}] [expr {$y+0.145}]
    drop m2 [expr {$side*$enx}] $y [dict get $bus en]
}

# PORTS ON METAL
pin dp m4 -$trunk [expr {$blocktop - 0.2}]
pin dn m4 $trunk [expr {$blocktop - 0.2}]
pin outp m5 [expr {-$trunk + 1.5}] [expr {$c5bottom + 0.3}]
pin outn m5 [expr {$trunk - 1.5}] [expr {$c5bottom + 0.3}]
pin vdd m4 -$vddx [expr {[lindex [dict get $tapy n] end]}]
pin vss m4 -$vssx [expr {[lindex [dict get $tapy p] end]}]

file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
