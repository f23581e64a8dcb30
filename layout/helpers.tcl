proc param {name key} {dict get $::size $name $key}

# coordinates snap to the 5 nm grid
proc grid {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

# shortest band of a row, in um
set bandmin 7.2

# dx shifts everything drawn, so that a row can be drawn about its own centre
set dx 0
proc area {x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::dx}]
    set x2 [expr {$x2 + $::dx}]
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
    load $::top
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
proc row {key type source pattern roles nets cover {outer {}}} {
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
    if {![dict exists $roles d]} {dict set roles d [list drain $source side bottom]}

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
    set edge [expr {max($n / 2.0 * $pitch + 0.2, $::bandmin)}]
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
                if {![llength $outer]} {rect m2 [expr {$x-0.3}] $low [expr {$x+0.3}] $high}
            }
            set high [expr {$low - 0.24}]
        }

        # Drains in outer go up on metal2 to bands above the diffusion, for rows
        # with more nets than fit over it. Their gates must all be at the bottom.
        set middle [expr {$y + $half - $height / 2.0}]
        set low [expr {$y + $w / 2.0 + 0.5}]
        foreach net $outer {
            set high [expr {$low + 0.4}]
            dict set ::band $name$net [list $low $high]
            rect m3 -$edge $low $edge $high
            for {set k 0} {$k <= $n} {incr k} {
                if {[lindex $contacts $k] ne $net} continue
                set x [expr {($k - $n / 2.0) * $pitch}]
                via 1 $x $middle
                rect m2 [expr {$x-0.145}] $middle [expr {$x+0.145}] $high
                via 2 $x [expr {$low + 0.2}]
            }
            set low [expr {$high + 0.3}]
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
                    rect m1 [expr {$outer-0.13}] [expr {$py + ($py > $y ? 0.105 : -0.105)}] [expr {$outer+0.13}] $y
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

# band spans and metal3 to metal4 ties
proc band {key net} {
    lassign [dict get $::band $key$net] low high
    list [expr {$low+0.05}] [expr {$high-0.05}]
}
proc tie {x yrange} {
    lassign $yrange low high
    via 3 $x [expr {($low+$high)/2.0}] 0.3 [expr {($high-$low)/2.0}]
}
