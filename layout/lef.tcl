set root [file dirname [file dirname [file normalize [info script]]]]
set lef $root/build/lef/doubler_macro.lef
file mkdir [file dirname $lef]

gds read $root/build/layout/doubler_macro.gds
load doubler_macro
select top cell
set outline [select bbox]

# PIN SHAPES
# A first abstract gives each pin's rectangles, which the obstruction below must
# leave open.
lef write $lef -hide
set stream [open $lef]
set text [read $stream]
close $stream
set pins {}
set layer ""
set inport 0
foreach line [split $text \n] {
    set words [string map {; ""} [string trim $line]]
    switch -glob -- $words {
        "PORT"    {set inport 1}
        "END"     {set inport 0}
        "LAYER *" {set layer [lindex $words 1]}
        "RECT *"  {if {$inport} {lappend pins $layer [lrange $words 1 4]}}
    }
}
if {![llength $pins]} {error "$lef: no pin rectangles"}

# OBSTRUCTION
# Every routing layer is blocked over the whole footprint outside the pins, so
# that no chip net crosses the outputs, the gate nodes or the tank. Magic's own
# OBS leaves out the metal joined to a pin, such as the core's TopMetal2 plate,
# so the section is drawn here from the outline and the pin rectangles.
proc uncovered {outline rects} {
    lassign $outline left bottom right top
    set ys [list $bottom $top]
    foreach rect $rects {lappend ys [lindex $rect 1] [lindex $rect 3]}
    set ys [lsort -real -unique $ys]
    set pieces {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set spans {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$y1 <= $ya && $y2 >= $yb} {lappend spans [list $x1 $x2]}
        }
        set x $left
        foreach span [lsort -real -index 0 $spans] {
            lassign $span x1 x2
            if {$x1 > $x} {lappend pieces [list $x $ya $x1 $yb]}
            set x [expr {max($x, $x2)}]
        }
        if {$x < $right} {lappend pieces [list $x $ya $right $yb]}
    }
    return $pieces
}

set obs "  OBS\n"
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
    set rects {}
    foreach {pinlayer rect} $pins {if {$pinlayer eq $layer} {lappend rects $rect}}
    append obs "      LAYER $layer ;\n"
    foreach piece [uncovered $outline $rects] {
        append obs [format "        RECT %.3f %.3f %.3f %.3f ;\n" {*}$piece]
    }
}
append obs "  END\n"
set start [string first "  OBS\n" $text]
set end [string first "END doubler_macro" $text]
if {$start < 0 || $end < $start} {error "$lef: no OBS section to replace"}
set stream [open $lef w]
puts -nonewline $stream "[string range $text 0 [expr {$start-1}]]$obs[string range $text $end end]"
close $stream
quit -noprompt
