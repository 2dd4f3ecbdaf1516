# Guard rings: a closed tap ring with contacts at a stated pitch around an inner box.

namespace eval tunrung::guard_ring {}

# Contact centres along a side from a to b, ends included, no further apart than pitch.
# With the pitch at least twice the contact pitch, the even spacing never brings two contacts too close.
proc tunrung::guard_ring::positions {a b pitch} {
    set grid $tunrung::rules::grid
    set least [expr {$tunrung::rules::licon + $tunrung::rules::licon_spacing}]
    set length [expr {$b - $a}]
    set count [expr {max(1, int(ceil(double($length) / $pitch)))}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        set offset [expr {int(floor(double($length) * $k / $count / $grid)) * $grid}]
        lappend result [expr {$a + $offset}]
    }
    for {set k 1} {$k <= $count} {incr k} {
        if {[lindex $result $k] - [lindex $result [expr {$k - 1}]] < $least} {
            error "guard ring: a side of [tunrung::params::um $length] um cannot hold contacts\
                   [tunrung::params::um $least] to [tunrung::params::um $pitch] um apart"
        }
    }
    return $result
}

# Plan a ring whose inner edge is the box x1 y1 x2 y2. Returns its shapes, the contact centres,
# the outer box and the box of the contact centre line.
proc tunrung::guard_ring::plan {tap pitch x1 y1 x2 y2} {
    namespace upvar ::tunrung::rules tap_width width licon licon licon_spacing spacing \
        well_enclosure well_enclosure li_width li_width
    set least [expr {2 * ($licon + $spacing) + 2 * $tunrung::rules::grid}]
    if {$pitch < $least} {
        error "guard ring: the key 'tap_pitch' ([tunrung::params::um $pitch] um) is below\
               [tunrung::params::um $least] um, twice the contact pitch and a grid step each"
    }
    set kind [tunrung::rules::tap $tap]
    set X1 [expr {$x1 - $width}]
    set Y1 [expr {$y1 - $width}]
    set X2 [expr {$x2 + $width}]
    set Y2 [expr {$y2 + $width}]
    set half [expr {$width / 2}]
    set diff [dict get $kind diff]
    set shapes {}
    foreach {a b c d} [list $X1 $Y1 $X2 $y1  $X1 $y2 $X2 $Y2  $X1 $y1 $x1 $y2  $x2 $y1 $X2 $y2] {
        lappend shapes [tunrung::draw::rect $diff $a $b $c $d]
    }
    # li strips along the centre line
    set cx1 [expr {$X1 + $half}]
    set cy1 [expr {$Y1 + $half}]
    set cx2 [expr {$X2 - $half}]
    set cy2 [expr {$Y2 - $half}]
    # li runs past the corner contacts by its contact enclosure
    set l [expr {$li_width / 2}]
    set e [expr {$l + $tunrung::rules::li_enclosure}]
    lappend shapes [tunrung::draw::rect li [expr {$cx1 - $e}] [expr {$cy1 - $l}] [expr {$cx2 + $e}] [expr {$cy1 + $l}]]
    lappend shapes [tunrung::draw::rect li [expr {$cx1 - $e}] [expr {$cy2 - $l}] [expr {$cx2 + $e}] [expr {$cy2 + $l}]]
    lappend shapes [tunrung::draw::rect li [expr {$cx1 - $l}] [expr {$cy1 - $e}] [expr {$cx1 + $l}] [expr {$cy2 + $e}]]
    lappend shapes [tunrung::draw::rect li [expr {$cx2 - $l}] [expr {$cy1 - $e}] [expr {$cx2 + $l}] [expr {$cy2 + $e}]]
    # contacts at the stated pitch, the corners shared by two sides
    set centres {}
    foreach x [positions $cx1 $cx2 $pitch] {
        lappend centres [list $x $cy1] [list $x $cy2]
    }
    foreach y [lrange [positions $cy1 $cy2 $pitch] 1 end-1] {
        lappend centres [list $cx1 $y] [list $cx2 $y]
    }
    set c [expr {$licon / 2}]
    foreach centre $centres {
        lassign $centre x y
        lappend shapes [tunrung::draw::rect [dict get $kind contact] \
            [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]
    }
    set outer [list $X1 $Y1 $X2 $Y2]
    if {[dict get $kind well] ne ""} {
        set outer [list [expr {$X1 - $well_enclosure}] [expr {$Y1 - $well_enclosure}] \
                        [expr {$X2 + $well_enclosure}] [expr {$Y2 + $well_enclosure}]]
        lappend shapes [tunrung::draw::rect [dict get $kind well] {*}$outer]
    }
    return [dict create shapes $shapes contacts $centres outer $outer \
                centre_line [list $cx1 $cy1 $cx2 $cy2] tap $tap pitch $pitch]
}

# The largest distance between neighbouring contact centres along the closed centre line.
proc tunrung::guard_ring::largest_gap {contacts centre_line} {
    lassign $centre_line cx1 cy1 cx2 cy2
    set perimeter [expr {2 * ($cx2 - $cx1) + 2 * ($cy2 - $cy1)}]
    set places {}
    foreach centre $contacts {
        if {[llength $centre] != 2 || ![string is double -strict [lindex $centre 0]]
                || ![string is double -strict [lindex $centre 1]]} {
            error "guard ring: the contact '$centre' is not a pair of numbers"
        }
        lassign $centre x y
        # distance along the ring, anticlockwise from the lower left corner
        if {$y == $cy1 && $x >= $cx1 && $x <= $cx2} {
            lappend places [expr {$x - $cx1}]
        } elseif {$x == $cx2 && $y >= $cy1 && $y <= $cy2} {
            lappend places [expr {($cx2 - $cx1) + ($y - $cy1)}]
        } elseif {$y == $cy2 && $x >= $cx1 && $x <= $cx2} {
            lappend places [expr {($cx2 - $cx1) + ($cy2 - $cy1) + ($cx2 - $x)}]
        } elseif {$x == $cx1 && $y >= $cy1 && $y <= $cy2} {
            lappend places [expr {2 * ($cx2 - $cx1) + ($cy2 - $cy1) + ($cy2 - $y)}]
        } else {
            error "guard ring: the contact at $x $y is off the ring's centre line"
        }
    }
    set places [lsort -real -unique $places]
    if {[llength $places] < 2} {
        error "guard ring: fewer than two contacts"
    }
    set gap [expr {[lindex $places 0] + $perimeter - [lindex $places end]}]
    for {set i 1} {$i < [llength $places]} {incr i} {
        set gap [expr {max($gap, [lindex $places $i] - [lindex $places [expr {$i - 1}]])}]
    }
    return $gap
}
