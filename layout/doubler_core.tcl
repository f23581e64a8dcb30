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
proc param {name key} {dict get $::size $name $key}

# coordinates snap to the 5 nm grid
proc grid {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc area {x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]]um [grid [expr {min($y1,$y2)}]]um \
        [grid [expr {max($x1,$x2)}]]um [grid [expr {max($y1,$y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# one via of level n (1 = metal1 to metal2) centred at x y, drawn by the kit's own procs
proc via {n x y {hw 0.1} {hh 0.1}} {
    if {$n == 5} {set hw [expr {max($hw,0.31)}]; set hh [expr {max($hh,0.31)}]}
    if {min($hw,$hh) < 0.0999} {error "via$n at $x $y is too small"}
    area [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
    # the kit's via procs read the box in internal units
    units internal
    sg13g2::via${n}_draw
    units microns
}

# A stack pads each metal between its ends to at least 0.4 um square (M2.d).
# Metal5 needs no pad, as the TopVia1 box is larger.
proc stack {from to x y {hw 0.1} {hh 0.1}} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y $hw $hh}
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        if {$n == 5} continue
        rect m$n [expr {$x-max($hw,0.2)}] [expr {$y-max($hh,0.2)}] [expr {$x+max($hw,0.2)}] [expr {$y+max($hh,0.2)}]
    }
}

# Generate a kit device cell and return it with the point that placement refers
# to: the gate centre of a MOS finger, the body centre of a cap or resistor.
proc device {type anchor args} {
    set key [list $type {*}$args]
    if {[dict exists $::made $key]} {return [dict get $::made $key]}
    set cell [magic::gencell_makecell sg13g2::$type doports 0 {*}$args]
    load $cell
    select top cell
    select clear
    select area $anchor
    set b [select bbox]
    load doubler_core
    dict set ::made $key [list $cell [expr {([lindex $b 0]+[lindex $b 2])/2.0}] \
        [expr {([lindex $b 1]+[lindex $b 3])/2.0}]]
    return [dict get $::made $key]
}

proc place {dev x y} {
    lassign $dev cell cx cy
    area $x $y $x $y
    getcell $cell child ${cx}um ${cy}um
}

proc pin {name layer x y} {
    area [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $name c $layer
    port make
}

# MOS ROWS
# A row is one diffusion strip of single-finger cells sharing their contacts.
# pattern gives each finger's owner, d is a dummy tied to the source net.
# roles gives each owner its drain and the side of its gate contacts, so that
# the two devices of a pair never have gate contacts side by side. The contacts
# cover only part of each finger (cover) and the metal3 bands for nets, top
# first, lie over them, which keeps the drains' side-wall capacitance down.
# A device with several y in rowy is drawn as that many copies of its row,
# named key.1 upwards from the lowest, and LVS merges them.
proc row {key type source pattern roles nets cover} {
    set w [param $key w]
    set l [param $key l]
    set pitch [expr {$l + 0.38}]
    set n [string length $pattern]
    set cells {}
    foreach side {top bottom} topc {1 0} botc {0 1} {
        dict set cells $side [device sg13_lv_[string range $type 0 3] \
            [expr {$type eq "nmos" ? "nfet" : "pfet"}] \
            w $w l $l nf 1 topc $topc botc $botc viasrc 0 viadrn 0 diffcov $cover]
    }
    dict set roles d [list drain $source side bottom]

    # contact nets, alternately source and the drain of the fingers either side
    set first [expr {[string index $pattern 0] eq "d"}]
    set contacts {}
    for {set k 0} {$k <= $n} {incr k} {
        if {$k <= $first || $k >= $n - $first || ($k - $first) % 2 == 0} {
            lappend contacts $source
        } else {
            set left [dict get $roles [string index $pattern [expr {$k-1}]] drain]
            set right [dict get $roles [string index $pattern $k] drain]
            if {$left ne $right} {error "$key: fingers $k-1 and $k share a drain of $left and $right"}
            lappend contacts $left
        }
    }

    set half [expr {min(($w - 0.14) * $cover / 200.0, $w / 2.0 - 0.2)}]
    set height [grid [expr {(2 * $half - 0.24 * ([llength $nets] - 1)) / [llength $nets]}]]
    set half [expr {($height * [llength $nets] + 0.24 * ([llength $nets] - 1)) / 2.0}]
    set edge [expr {max($n / 2.0 * $pitch + 0.2, 7.2)}]
    set ys [lsort -real [dict get $::rowy $key]]
    set names $key
    if {[llength $ys] > 1} {
        set names {}
        for {set r 1} {$r <= [llength $ys]} {incr r} {lappend names $key.$r}
    }
    foreach y $ys name $names {
        # fingers
        set fingers {}
        for {set i 0} {$i < $n} {incr i} {
            set owner [string index $pattern $i]
            set x [expr {($i - ($n - 1) / 2.0) * $pitch}]
            place [dict get $cells [dict get $roles $owner side]] $x $y
            dict lappend fingers $owner $x
        }

        # bands, each contact joined to its own band only
        set high [expr {$y + $half}]
        foreach net $nets {
            set low [expr {$high - $height}]
            dict set ::band $name$net [list $low $high]
            rect m3 -$edge $low $edge $high
            for {set k 0} {$k <= $n} {incr k} {
                if {[lindex $contacts $k] ne $net} continue
                set x [expr {($k - $n / 2.0) * $pitch}]
                foreach level {1 2} {via $level $x [expr {($low + $high) / 2.0}] 0.1 [expr {$height / 2.0 - 0.05}]}
                rect m2 [expr {$x-0.3}] $low [expr {$x+0.3}] $high
            }
            set high [expr {$low - 0.24}]
        }

        # gate straps on metal1 and metal2 along each device's contacts
        set pad [expr {$w / 2.0 + 0.22}]
        dict for {owner xs} $fingers {
            set side [dict get $roles $owner side]
            set py [expr {$side eq "top" ? $y + $pad : $y - $pad}]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {$owner eq "d"} {
                # dummy gate to its outer contact
                foreach x $xs {
                    set outer [expr {$x < 0 ? $x - $pitch / 2.0 : $x + $pitch / 2.0}]
                    rect m1 [expr {$outer-0.13}] [expr {$py-0.105}] [expr {$outer+0.13}] $y
                    rect m1 [expr {$x-0.215}] [expr {$py-0.105}] [expr {$outer+0.13}] [expr {$py+0.105}]
                    rect m2 [expr {$x-0.28}] [expr {$py-0.145}] [expr {$x+0.28}] [expr {$py+0.145}]
                }
                continue
            }
            rect m1 [expr {$x1-0.215}] [expr {$py-0.105}] [expr {$x2+0.215}] [expr {$py+0.105}]
            rect m2 [expr {$x1-0.1}] [expr {$py-0.145}] [expr {$x2+0.1}] [expr {$py+0.145}]
            dict set ::gate $name$owner $py
            dict set ::ends $name$owner [list $x1 $x2]
        }
    }
    dict set ::rows $key $names
}

# ABBA at finger level for pairs that share a drain, and at the level of
# drain-sharing finger pairs for pairs that do not
proc abba {nf unit} {
    if {$nf % (2 * $unit)} {error "$nf fingers do not make a common-centroid row"}
    return d[string repeat [string repeat A $unit][string repeat B [expr {2*$unit}]][string repeat A $unit] [expr {$nf / (2 * $unit)}]]d
}

proc tap {kind x1 x2 y} {
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] $x1 [expr {$y-0.08}] $x2 [expr {$y+0.08}]
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] [expr {$x1-0.07}] [expr {$y-0.15}] [expr {$x2+0.07}] [expr {$y+0.15}]
    rect m1 [expr {$x1-0.05}] [expr {$y-0.08}] [expr {$x2+0.05}] [expr {$y+0.08}]
}

# CAPACITORS AND RESISTORS
# A cap is placed by its centre, a resistor by its top head contact, and it
# returns the height of its bottom head. half gives a cap's bottom plate edge
# from its centre.
proc cap {name x y} {
    place [device cap_cmim mimcap w [param $name w] l [param $name l]] $x $y
}

proc res {name type x top {pieces 1}} {
    set l [expr {[param $name l] / $pieces}]
    set head [expr {$l / 2.0 + ($type eq "rsil" ? 0.2 : 0.28)}]
    place [device $type $type w [param $name w] l $l guard 0 bar 0] $x [expr {$top - $head}]
    return [expr {$top - 2 * $head}]
}

proc half {name key} {expr {[param $name $key] / 2.0 + 0.6}}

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
proc band {key net} {
    lassign [dict get $::band $key$net] low high
    list [expr {$low+0.05}] [expr {$high-0.05}]
}
proc tie {x yrange} {
    lassign $yrange low high
    via 3 $x [expr {($low+$high)/2.0}] 0.3 [expr {($high-$low)/2.0}]
}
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
