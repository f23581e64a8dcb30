# DEVICE SIZES
# Finger width, length and fingers of MOS, in um as in circuits/replica_bias.sch.
# A resistor entry is one unit segment, and the dividers list how many units
# each resistor takes. Cap entries give the plate sides.
set size {
    MNR {w 2.2 l 0.13}
    MPR {w 2.2 l 0.13}
    MT  {w 2.5 l 0.5}
    MR5 {w 2.0 l 0.13}
    MN  {w 1.1 l 0.5}
    MPG {w 2.2 l 0.5}
    MPS {w 2.2 l 0.13}
    MSI {w 2.0 l 0.13 nf 2}
    MDI {w 1.0 l 0.13 nf 1}
    MUG {w 1.0 l 0.13 nf 1}
    MUS {w 1.0 l 0.13 nf 1}
    MUP {w 1.0 l 0.13 nf 1}
    MDN {w 1.0 l 0.13 nf 1}
    MDT {w 1.0 l 0.13 nf 1}
    MDR {w 1.0 l 0.13 nf 1}
    MIP {w 2.0 l 0.13 nf 1}
    MIN {w 1.0 l 0.13 nf 1}
    RN  {w 0.5 l 3.0}
    RP  {w 0.5 l 2.3}
    RR  {w 2.0 l 9.5}
    CBT {w 15 l 15}
    CBN {w 8 l 8}
    CBP {w 8 l 8}
    CBR {w 8 l 8}
}

set root [file dirname [file dirname [file normalize [info script]]]]
set gds $root/build/layout/replica_bias.gds

# HELPERS
set top replica_bias
source [file join [file dirname [info script]] helpers.tcl]
set bandmin 0

# FLOORPLAN
# The top edge (y = 0) abuts the bottom edge of doubler_core, under its vbn,
# vbp and vbnr buses. The replicas of the core devices face it in one row, the
# routing channel lies under them, then the mirrors, the power-down switches,
# the dividers and the decoupling caps.
set rowy {MPR -4.0 MNR -4.0 MT -4.0 MR5 -4.0 MN -10.2 MPG -10.2 MPS -10.2}
set rowx {MPR -16.0 MNR -6.5 MT 2.5 MR5 9.5 MN -13.0 MPG 4.5 MPS 16.5}
set channel -13.6      ;# top track
set pitch 0.7         ;# track pitch
set tracks {vss vdd ir gp gn gq gs vtail vbn vbp vbnr nr enb en iref lowvdd lowvss}
set switchy -31.5
set switchpitch 3.6
set resistortop -24.5
set captop -35.5
set left -24.0

# ROUTING
# Each pin rises on metal4 to the metal5 track of its net in the channel.
# Supply pins below the channel join second vdd and vss tracks at its bottom.
proc track {net} {expr {$::channel - [lsearch -exact $::tracks $net] * $::pitch}}
proc below {net y} {
    if {$net in {vdd vss} && $y < [track lowvss]} {return low$net}
    return $net
}

# Metal4 already drawn, as {net x1 y1 x2 y2}. A riser that would pass within
# 0.25 um of another net's metal4 jogs sideways on metal4 at its pin first.
proc clear {net x1 y1 x2 y2 {own {}}} {
    foreach shape $::metal4 {
        if {$shape eq $own} continue
        lassign $shape other ox1 oy1 ox2 oy2
        set gap [expr {max($ox1 - $x2, $x1 - $ox2, $oy1 - $y2, $y1 - $oy2)}]
        if {$gap < 0.25 && ($other ne $net || $gap >= 0)} {return 0}
    }
    return 1
}

proc claim {net x1 y1 x2 y2} {
    lappend ::metal4 [list $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    rect m4 $x1 $y1 $x2 $y2
}

proc riser {net x y1 y2 {tries 160}} {
    set low [expr {min($y1,$y2)}]
    set high [expr {max($y1,$y2)}]
    for {set k 0} {$k < $tries} {incr k} {
        set xr [expr {$x + ($k % 2 ? -1 : 1) * 0.1 * (($k + 1) / 2)}]
        set jog [list [expr {min($x,$xr)-0.15}] [expr {$y1-0.15}] [expr {max($x,$xr)+0.15}] [expr {$y1+0.15}]]
        set up [list [expr {$xr-0.15}] [expr {$low-0.2}] [expr {$xr+0.15}] [expr {$high+0.2}]]
        set pad [list $net [expr {$x-0.35}] [expr {$y1-0.35}] [expr {$x+0.35}] [expr {$y1+0.35}]]
        if {![clear $net {*}$jog $pad] || ![clear $net {*}$up $pad]} continue
        claim $net {*}$jog
        claim $net {*}$up
        return $xr
    }
    set near {}
    foreach shape $::metal4 {
        lassign $shape other ox1 oy1 ox2 oy2
        if {abs(($ox1+$ox2)/2.0 - $x) < 1.5 && $oy1 < $high + 0.5 && $oy2 > $low - 0.5} {lappend near $shape}
    }
    lappend ::clashes "no way up for $net from $x $y1 near $near"
    return ""
}

# Pins are lifted and their pads claimed at once, and routed after every pad
# is known, so that no jog runs over a later pin.
proc wire {net layer x y} {
    if {$layer < 4} {stack $layer 4 $x $y}
    set net [below $net $y]
    lappend ::metal4 [list $net [expr {$x-0.35}] [expr {$y-0.35}] [expr {$x+0.35}] [expr {$y+0.35}]]
    lappend ::pending [list $net $x $y]
}

proc output {net x} {lappend ::pending [list $net $x 0.0]}

# Straight risers are claimed first, then those that must jog.
proc route {} {
    set jogs {}
    set keep $::clashes
    foreach item $::pending {
        lassign $item net x y
        set t [track $net]
        set x [riser $net $x $y $t 1]
        if {$x eq ""} {lappend jogs $item} else {lappend done [list $net $x $y]}
    }
    set ::clashes $keep
    foreach item $jogs {
        lassign $item net x y
        set x [riser $net $x $y [track $net]]
        if {$x ne ""} {lappend done [list $net $x $y]}
    }
    # risers of one net that overlap share a via
    foreach item $done {
        lassign $item net x y
        set t [track $net]
        set near 0
        foreach other [dict get [dict merge [list $net {}] $::reach] $net] {
            if {abs($other - $x) < 0.3} {set near 1}
        }
        if {!$near} {via 4 $x $t}
        dict lappend ::reach $net $x
        if {$y == 0.0} {pin $net m4 $x -0.3}
    }
}

# a row drawn about its own centre, and its bands and gates in cell coordinates
proc shifted {key args} {
    set ::dx [dict get $::rowx $key]
    row $key {*}$args
    set ::dx 0
}
proc bandy {key net} {
    lassign [dict get $::band $key$net] low high
    expr {($low + $high) / 2.0}
}
proc gatey {key owner} {dict get $::gate $key$owner}
proc xof {key x} {expr {[dict get $::rowx $key] + $x}}

# A single device with its gate contact on top: sources join a strip below
# it on metal1 (a tap for a pull-up or pull-down), the drain rises from its
# contact and the gate from a metal1 stub to the left.
proc single {name type x y source drain gate strip} {
    set w [param $name w]
    set l [param $name l]
    set nf [param $name nf]
    set p [expr {$l + 0.38}]
    set dev [device sg13_lv_$type [expr {$type eq "nmos" ? "nfet" : "pfet"}] \
        w $w l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0]
    place $dev $x $y
    set yg [expr {$y + $w / 2.0 + 0.22}]
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {lappend contacts [expr {$x + ($k - $nf / 2.0) * $p}]}
    set xs [lindex $contacts 0]
    set xg [expr {$xs - 0.75}]
    rect m1 $xg [expr {$yg-0.105}] [expr {$x + ($nf - 1) / 2.0 * $p + 0.13}] [expr {$yg+0.105}]
    # the PCell has a via1 on each gate contact: widen its metal2 to the minimum area
    foreach xf [lrange $contacts 0 end-1] {
        set xf [expr {$xf + $p / 2.0}]
        rect m2 [expr {$xf-0.3}] [expr {$yg-0.15}] [expr {$xf+0.3}] [expr {$yg+0.15}]
    }
    wire $gate 1 $xg $yg
    set ys $::ys
    foreach xc $contacts k [lsort -integer [lrange {0 1 2 3} 0 $nf]] {
        if {$k % 2 == 0} {
            rect m1 [expr {$xc-0.13}] $ys [expr {$xc+0.13}] [expr {$y}]
        } else {
            wire $drain 1 $xc $y
        }
    }
    if {$strip ne ""} {
        tap $strip [expr {$xs-0.3}] [expr {[lindex $contacts end]+0.3}] $ys
    } else {
        rect m1 [expr {$xs-0.95}] [expr {$ys-0.15}] [expr {[lindex $contacts end]+0.13}] [expr {$ys+0.15}]
        wire $source 1 [expr {$xs - 0.75}] $ys
    }
}

# Units of a divider stand side by side, each given as {top bottom} nets.
# Neighbours on one net are joined on metal1, others on metal2 or metal3,
# beyond the heads and through the gaps between the units.
proc divider {key x0 top units external} {
    set step [expr {[param $key w] + 0.8}]
    set heads {}
    set i 0
    foreach unit $units {
        set x [expr {$x0 + $i * $step}]
        set bottom [res $key rppd $x $top]
        lassign $unit nt nb
        # the PCell has a via1 on each head: widen its metal2 to the minimum area
        foreach y [list $top $bottom] {rect m2 [expr {$x-0.25}] [expr {$y-0.15}] [expr {$x+0.25}] [expr {$y+0.15}]}
        dict lappend heads $nt [list $i $x $top 1]
        dict lappend heads $nb [list $i $x $bottom -1]
        incr i
    }
    dict for {net list} $heads {
        set list [lsort -index 0 -integer $list]
        for {set k 1} {$k < [llength $list]} {incr k} {
            lassign [lindex $list [expr {$k-1}]] i1 x1 y1 s1
            lassign [lindex $list $k] i2 x2 y2 s2
            if {$s1 == $s2 && $i2 == $i1 + 1} {
                rect m1 $x1 [expr {$y1-0.15}] $x2 [expr {$y1+0.15}]
            } elseif {$s1 == $s2} {
                set yo [expr {$y1 + $s1 * 0.7}]
                rect m2 [expr {$x1-0.15}] $y1 [expr {$x1+0.15}] $yo
                rect m2 [expr {$x2-0.15}] $y1 [expr {$x2+0.15}] $yo
                rect m2 [expr {$x1-0.15}] [expr {$yo-0.15}] [expr {$x2+0.15}] [expr {$yo+0.15}]
            } elseif {$i2 == $i1 + 1} {
                set xm [expr {($x1 + $x2) / 2.0}]
                rect m2 $x1 [expr {$y1-0.15}] $xm [expr {$y1+0.15}]
                rect m2 $x2 [expr {$y2-0.15}] $xm [expr {$y2+0.15}]
                rect m2 [expr {$xm-0.15}] [expr {min($y1,$y2)-0.15}] [expr {$xm+0.15}] [expr {max($y1,$y2)+0.15}]
            } else {
                # Far apart on opposite sides: on metal3 out beyond the first
                # head, along the array and up the gap beside the second, which
                # crosses the metal2 links.
                set yo [expr {$y1 + $s1 * 1.4}]
                set xg [expr {$x2 + ($x1 < $x2 ? -1 : 1) * $step / 2.0}]
                via 2 $x1 $y1
                via 2 $x2 $y2
                rect m3 [expr {$x1-0.15}] $y1 [expr {$x1+0.15}] $yo
                rect m3 [expr {$x1-0.15}] [expr {$yo-0.15}] [expr {$xg+0.15}] [expr {$yo+0.15}]
                rect m3 [expr {$xg-0.15}] $yo [expr {$xg+0.15}] $y2
                rect m3 $xg [expr {$y2-0.15}] $x2 [expr {$y2+0.15}]
            }
        }
        # an outside net rises from its first top head, if it has one
        if {$net in $external} {
            set k [lsearch -index 3 $list 1]
            lassign [lindex $list [expr {max($k, 0)}]] i x y s
            wire $net 2 $x $y
        }
    }
}

# series chain through the units in order, entering the first at its top
proc chain {order from to prefix} {
    set nets {}
    set enter $from
    set n [llength $order]
    for {set j 0} {$j < $n} {incr j} {
        set leave [expr {$j == $n - 1 ? $to : "$prefix$j"}]
        dict set nets [lindex $order $j] [expr {$j % 2 ? [list $leave $enter] : [list $enter $leave]}]
        set enter $leave
    }
    return $nets
}

# Caps are placed by the top left corner of the bottom plate. The top plate
# leaves on TopMetal1 above it for a stack, and the bottom plate takes a via
# at its top edge.
proc decap {name x y toplate bottomplate} {
    set h [half $name w]
    set cx [expr {$x + $h}]
    set cy [expr {$y - $h}]
    cap $name $cx $cy
    set xt [expr {$cx - 2.0}]
    rect m6 [expr {$xt-0.82}] [expr {$y-1.6}] [expr {$xt+0.82}] [expr {$y+2.3}]
    stack 4 6 $xt [expr {$y+1.5}]
    wire $toplate 4 $xt [expr {$y+1.5}]
    if {$bottomplate ne ""} {
        set xb [expr {$cx + 2.0}]
        via 4 $xb [expr {$y-0.3}]
        wire $bottomplate 4 $xb [expr {$y-0.3}]
    }
}

# BUILD
cellname create replica_bias
load replica_bias
set gate {}
set band {}
set ends {}
set rows {}
set made {}
set metal4 {}
set pending {}
set reach {}
set clashes {}

# REPLICAS OF THE CORE DEVICES
# Each keeps its core device's finger width, length, orientation and dummies
# (none for MT, as M9 has none). Gates face the channel and dummies the core.
# Their sources are nets of their own (vss_m1, vss_m9, vdd_m3), which the macro
# returns to the source band of the core device each one copies.
shifted MNR nmos vss_m1 d[string repeat A 14]d {A {drain gn side bottom} d {drain vss_m1 side top}} {gn vss_m1} 50
shifted MT nmos vss_m9 [string repeat A 6] {A {drain vtail side bottom}} {vtail vss_m9} 100
shifted MR5 nmos nr d[string repeat A 4]d {A {drain vbnr side bottom} d {drain nr side top}} {vbnr nr} 75
shifted MPR pmos vdd_m3 d[string repeat A 8]d {A {drain gq side bottom} d {drain vdd_m3 side top}} {vdd_m3 gq} 50

# COMMON-CENTROID MIRRORS
# Pattern letters stand for drain-sharing finger pairs, mirrored about the
# row's centre: the diode MN1 (A) with MN2 (B), MN3 (C) and MN4 (D); MP1 (A)
# with MP2 (B) and MP4 (C); MP5 (F) with MP3 (T).
proc pairs {letters} {
    set out d
    foreach c [split $letters ""] {append out $c$c}
    return ${out}d
}
set dummy [list d {drain vss side top}]
shifted MN nmos vss [pairs CABDCDBAC] \
    [list A {drain ir side bottom} B {drain gp side bottom} C {drain gq side bottom} D {drain gs side bottom} {*}$dummy] {vss} 60 {ir gp gq gs}
shifted MPG pmos vdd [pairs CABCBAC] \
    {A {drain gp side bottom} B {drain vtail side bottom} C {drain gn side bottom} d {drain vdd side top}} {vdd} 50 {gp vtail gn}
shifted MPS pmos vdd [pairs TFTTFT] \
    {F {drain gs side bottom} T {drain vbnr side bottom} d {drain vdd side top}} {vdd} 50 {gs vbnr}

# WELLS AND TIES
set yr [dict get $rowy MNR]
set x [dict get $rowx MPR]
rect nwell [expr {$x-4.0}] [expr {$yr-2.3}] [expr {$x+4.0}] -0.6
tap n [expr {$x-3.0}] [expr {$x+3.0}] -1.3
wire vdd 1 [expr {$x-3.0}] -1.3
tap p [expr {[xof MNR -4.3]}] [expr {[xof MR5 1.8]}] -1.3
wire vss 1 [xof MT -2.0] -1.3

set ym [dict get $rowy MN]
rect nwell [xof MPG -8.2] [expr {$ym-3.6}] [xof MPS 4.8] [expr {$ym+1.9}]
tap n [xof MPG -7.2] [xof MPS 3.8] [expr {$ym-2.9}]
tap p [xof MN -9.0] [xof MN 8.5] [expr {$ym-1.6}]

# ROW PINS
# offsets along each row of the risers from its bands (band) and gate strap (gate)
foreach {key net offset} {
    MNR gn -3.0 MT vtail -1.2 MR5 vbnr -1.0 MR5 nr 1.0 MPR gq 1.2
    MN ir -7.5 MN gp -4.5 MN gq -1.5 MN gs 1.5 MN vss 4.5 MPG gp -5.0 MPG vtail -2.0 MPG gn 1.0 MPG vdd 4.0
    MPS gs -2.0 MPS vbnr 0.0 MPS vdd 2.0
} {
    set x [xof $key $offset]
    tie $x [band $key $net]
    wire $net 4 $x [bandy $key $net]
}
foreach {key owner net offset} {MNR A gn 0.8 MT A vtail 0.0 MR5 A vbnr 0.0 MPR A gq 0.0 MN A ir 6.0 MPG A gp 2.5 MPS F gs 1.0} {
    wire $net 2 [xof $key $offset] [gatey $key $owner]
}
wire vdd 1 [xof MPG -6.5] [expr {$ym-2.9}]
wire vss 1 [xof MN -8.5] [expr {$ym-1.6}]

# REPLICA SOURCE RETURNS
# Each replica's source band rises to the top edge on a metal4 line 1 um wide, over
# a via3 array along the band, and carries that replica's current alone.
foreach {key net offset width} {MNR vss_m1 2.4 2.0 MT vss_m9 1.2 1.8 MPR vdd_m3 -1.2 2.0} {
    set x [xof $key $offset]
    lassign [band $key $net] low high
    via 3 $x [expr {($low + $high) / 2.0}] [expr {$width / 2.0}] [expr {($high - $low) / 2.0}]
    claim $net [expr {$x-0.5}] [expr {$low-0.05}] [expr {$x+0.5}] 0.2
    pin $net m4 $x -0.3
}

# POWER-DOWN SWITCHES
# Pull-ups and pull-downs take their sources from one tap strip each. The
# well goes down first, as a tap painted before it turns into a buried layer.
set ys [expr {$switchy - 1.75}]
rect nwell $left [expr {$switchy-2.6}] [expr {$left + 5 * $switchpitch + 0.3}] [expr {$switchy+2.1}]
set x $left
foreach {name source drain gate} {MSI iref ir enb MUG vdd gp en MUS vdd gs en MUP vdd vbp en MIP vdd enb en} {
    single $name pmos [expr {$x + 1.5}] $switchy $source $drain $gate [expr {$source eq "vdd" ? "n" : ""}]
    set x [expr {$x + $switchpitch}]
}
tap n [expr {$left + 4.0}] [expr {$x - 0.6}] $ys
wire vdd 1 [expr {$x - 0.9}] $ys
set x [expr {$x + 1.5}]
set first $x
foreach {name source drain gate} {MDI vss ir enb MDN vss vbn enb MDT vss vtail enb MDR vss vbnr enb MIN vss enb en} {
    single $name nmos [expr {$x + 1.5}] $switchy $source $drain $gate p
    set x [expr {$x + $switchpitch}]
}
tap p [expr {$first + 0.5}] [expr {$x - 0.6}] $ys
wire vss 1 [expr {$x - 0.9}] $ys

# DIVIDERS
# RN1 (gn to vbn) in the middle of the 18 units of RN2 (vbn to vss), RP2
# (vbp to gq) in the middle of the 12 of RP1 (vdd to vbp), RR5 from nr to vss.
set order {8 7 6 5 4 3 2 1 0 10 11 12 13 14 15 16 17 18}
set units [chain $order vbn vss n]
dict set units 9 {gn vbn}
set list {}
for {set i 0} {$i < 19} {incr i} {lappend list [dict get $units $i]}
divider RN [expr {$left + 0.65}] $resistortop $list {gn vbn vss}

set units [chain {5 4 3 2 1 0 7 8 9 10 11 12} vbp vdd p]
dict set units 6 {vbp gq}
set list {}
for {set i 0} {$i < 13} {incr i} {lappend list [dict get $units $i]}
divider RP 4.1 $resistortop $list {vbp gq vdd}

set list {}
dict for {i unit} [chain {0 1 2} nr vss r] {lappend list $unit}
divider RR 22.0 $resistortop $list {nr vss}

# DECOUPLING
set x $left
foreach {name toplate bottomplate} {CBP vdd vbp CBT vtail "" CBN vbn "" CBR vbnr vss} {
    decap $name $x $captop $toplate $bottomplate
    set x [expr {$x + 2 * [half $name w] + 1.0}]
}
# CBT, CBN and CBR share one vss via at CBR, their bottom plates joined on metal5
rect m5 [expr {$left + 2 * [half CBP w] + 1.0}] [expr {$captop - 2.5}] [expr {$x - 1.0 - 2 * [half CBR w]}] [expr {$captop - 1.5}]

# PORTS ON METAL
# vtail meets the core's vtail vertical, the others reach under the core's buses
foreach {net x} {vtail -7.5 vbn 22.0 vbp 22.7 vbnr 23.4 vdd 24.1 vss 24.8} {output $net $x}

# TRACKS
# the second supply tracks join the first at the right end
foreach net {vdd vss} x {26.3 27.0} {
    via 4 $x [track $net]
    via 4 $x [track low$net]
    claim $net [expr {$x-0.15}] [expr {[track low$net]-0.2}] [expr {$x+0.15}] [expr {[track $net]+0.2}]
    lappend metal4 [list low$net {*}[lrange [lindex $metal4 end] 1 end]]
    dict lappend reach $net $x
    dict lappend reach low$net $x
}
route
dict for {net xs} $reach {
    set y [track $net]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net in {iref en}} {set x1 [expr {$left - 0.5}]}
    rect m5 [expr {$x1-0.3}] [expr {$y-0.2}] [expr {$x2+0.3}] [expr {$y+0.2}]
}
pin iref m5 [expr {$left - 0.5}] [track iref]
pin en m5 [expr {$left - 0.5}] [track en]

if {[llength $clashes]} {error [join $clashes \n]}
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
