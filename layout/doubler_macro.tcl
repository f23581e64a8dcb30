set root [file dirname [file dirname [file normalize [info script]]]]
set gds $root/build/layout/doubler_macro.gds

# HELPERS
set top doubler_macro
source [file join [file dirname [info script]] helpers.tcl]

proc strap {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one array of vias of level n filling x1 y1 x2 y2
proc cuts {n x1 y1 x2 y2} {
    via $n [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] [expr {($x2-$x1)/2.0}] [expr {($y2-$y1)/2.0}]
}

# FLOORPLAN
# Both cells are drawn about x = 0, and replica_bias abuts the bottom edge of
# doubler_core, its replica row facing the core's rows.
set corebottom -70.1
set biastop 0.2
set dy [expr {$corebottom - $biastop}]
set bottom [expr {$dy - 51.7}]
set left -56.0
set right 56.0
set ceiling 57.6

# The leaf cells come in as written, so that the EXTBlock marks that KLayout adds
# to their rppd survive.
gds readonly true
gds read $root/build/layout/doubler_core.gds
gds read $root/build/layout/replica_bias.gds
cellname create doubler_macro
load doubler_macro
area 0 0 0 0
getcell doubler_core child 0 0
area 0 $dy 0 $dy
getcell replica_bias child 0 0

# BIAS NETS
# Each output of replica_bias rises on metal4 to its bus along the core's bottom
# edge. vtail meets the core's own vtail vertical.
set foot [expr {$corebottom - 0.35}]
foreach {net x y} {vbn 22.0 -63.45 vbp 22.7 -65.05 vbnr 23.4 -66.65} {
    rect m4 [expr {$x-0.15}] $foot [expr {$x+0.15}] [expr {$y+0.25}]
    via 3 $x $y 0.1 0.15
}
rect m4 -7.65 $foot -7.35 -67.9

# en leaves the bias cell's left edge on metal5, rises to the core's en bus and
# drops to the macro's bottom edge. iref drops beside it.
set entrack [expr {$dy - 22.7}]
set ireftrack [expr {$dy - 23.4}]
set enx -27.6
set irefx -25.9
rect m5 [expr {$enx-0.3}] [expr {$entrack-0.2}] -24.6 [expr {$entrack+0.2}]
rect m5 [expr {$enx-0.3}] $bottom [expr {$enx+0.3}] -69.55
stack 3 5 $enx -69.85 0.15 0.15
rect m5 [expr {$irefx-0.3}] [expr {$ireftrack-0.2}] -24.6 [expr {$ireftrack+0.2}]
rect m5 [expr {$irefx-0.3}] $bottom [expr {$irefx+0.3}] [expr {$ireftrack+0.2}]

# REPLICA RETURNS
# The sources of MNR, MT and MPR return on metal4 lines 1.2 um wide to the pads
# that doubler_core keeps for them on the source bands of M1/M2, M9 and M3/M4.
# MNR and MT jog at y = -61 and MPR at y = -58.5 on metal5 over vtail, so that no
# line crosses another.
set width 0.6
proc line {points} {
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i+3}]] x1 y1 x2 y2
        rect m4 [expr {min($x1,$x2)-$::width}] [expr {min($y1,$y2)-$::width}] \
            [expr {max($x1,$x2)+$::width}] [expr {max($y1,$y2)+$::width}]
    }
}
set m1pad 17.6
set m3pad -0.1
set m9pad -10.95
line [list -4.1 [expr {$foot+0.6}] -4.1 -61.0 1.5 -61.0 1.5 $m1pad]
line [list 3.7 [expr {$foot+0.6}] 3.7 -61.0 7.8 -61.0 7.8 $m9pad]
line [list -17.2 [expr {$foot+0.6}] -17.2 -58.5]
line [list -1.5 -58.5 -1.5 $m3pad]
rect m5 -17.8 -59.1 -0.9 -57.9
cuts 4 -17.7 -59.0 -16.7 -58.0
cuts 4 -2.0 -59.0 -1.0 -58.0

# MNR's line has the longest run and the largest current, so it widens to 2.4 um from
# its riser to the M9 rows, with metal3 joined beneath it by a full via3 array, and
# to 1.7 um where the metal4 verticals of the core leave room, up to the M1 pads
rect m4 -5.3 -70.0 -2.9 -59.8
rect m4 -5.3 -62.2 2.7 -59.8
rect m4 0.3 -62.2 2.7 -10.4
rect m4 0.65 -10.4 2.35 17.4
rect m3 0.3 -62.2 2.7 -11.6
cuts 3 0.4 -62.1 2.6 -11.7

# SUPPLIES
# vss and vdd cross the whole macro as TopMetal2 straps, which the chip's grid
# meets at the left and right edges, and reach the bottom edge on TopMetal1 in
# the corners beside replica_bias. vdd takes the top plate of C9 through a
# TopVia2 array, and vss the core's TopMetal2 plate over the rows.
set vssy {-28.0 -18.0}
set vddy {-54.0 -44.0}
strap vss m7 $left [lindex $vssy 0] $right [lindex $vssy 1]
strap vdd m7 $left [lindex $vddy 0] $right [lindex $vddy 1]
strap vss m6 34.0 $bottom 50.0 [lindex $vssy 1]
strap vdd m6 -50.0 $bottom -34.0 [lindex $vddy 1]
cuts 6 34.5 [expr {[lindex $vssy 0]+0.5}] 49.5 [expr {[lindex $vssy 1]-0.5}]
cuts 6 -49.5 [expr {[lindex $vddy 0]+0.5}] -34.5 [expr {[lindex $vddy 1]-0.5}]
cuts 6 -19.0 [expr {[lindex $vddy 0]+0.5}] 19.0 [expr {[lindex $vddy 1]-0.5}]

# The supplies of replica_bias rise beside its bias outputs, widen on metal4 and
# climb to their TopMetal2 straps.
rect m4 23.95 $foot 24.25 -68.8
rect m4 23.95 -68.8 24.95 -48.0
rect m4 24.65 $foot 24.95 -69.2
rect m4 24.65 -69.5 26.6 -69.2
rect m4 25.6 -69.5 26.6 -22.0
foreach {x y} {24.45 -49.0 26.1 -23.0} {
    cuts 4 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
    rect m5 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
    rect m6 [expr {$x-1.5}] [expr {$y-1.5}] [expr {$x+1.5}] [expr {$y+1.5}]
    cuts 5 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
    cuts 6 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
}

# RF PINS
# Coils and loads land on TopMetal2: xp and xn on the side edges over the input
# caps' common plate, dp and dn side by side at the top over C5 and C6, and outp
# and outn at the top corners, where the bottom plates of C5 and C6 reach out
# beyond the top plates.
foreach side {-1 1} net {xp xn} {
    set x1 [expr {$side*32.0}]
    set x2 [expr {$side*56.0}]
    strap $net m7 [expr {min($x1,$x2)}] 8.0 [expr {max($x1,$x2)}] 14.0
    cuts 6 [expr {min($side*33.0,$side*46.0)}] 8.5 [expr {max($side*33.0,$side*46.0)}] 13.5
}
foreach side {-1 1} net {dp dn} {
    set x1 [expr {$side*2.0}]
    set x2 [expr {$side*6.0}]
    strap $net m7 [expr {min($x1,$x2)}] 51.6 [expr {max($x1,$x2)}] $ceiling
    cuts 6 [expr {min($side*2.5,$side*5.5)}] 52.1 [expr {max($side*2.5,$side*5.5)}] 56.3
}
foreach side {-1 1} net {outp outn} {
    set inner [expr {$side*27.9}]
    set outer [expr {$side*33.2}]
    rect m5 [expr {min($inner,$outer)}] 50.0 [expr {max($inner,$outer)}] $ceiling
    set x [expr {$side*31.0}]
    cuts 5 [expr {$x-1.2}] 52.5 [expr {$x+1.2}] 56.5
    rect m6 [expr {$x-1.6}] 52.0 [expr {$x+1.6}] 57.0
    cuts 6 [expr {$x-1.0}] 52.5 [expr {$x+1.0}] 56.5
    strap $net m7 [expr {$x-2.0}] 52.0 [expr {$x+2.0}] $ceiling
}

# BIAS EDGE PINS
strap en m5 [expr {$enx-0.3}] $bottom [expr {$enx+0.3}] [expr {$bottom+1.0}]
strap iref m5 [expr {$irefx-0.3}] $bottom [expr {$irefx+0.3}] [expr {$bottom+1.0}]

file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
