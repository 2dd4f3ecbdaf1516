# Rows of shared-diffusion fingers with their gates, dummies, stripes and buses, for the mirror and pair.

namespace eval tunrung::rows {}

# Runs of neighbouring dummy gates on one piece of diffusion, as lists of gate indices.
proc tunrung::rows::dummy_groups {gates breaks} {
    set groups {}
    set group {}
    for {set i 0} {$i < [llength $gates]} {incr i} {
        if {[lindex $gates $i] ne "dummy" || $i in $breaks} {
            if {[llength $group]} {lappend groups $group}
            set group {}
        }
        if {[lindex $gates $i] eq "dummy"} {lappend group $i}
    }
    if {[llength $group]} {lappend groups $group}
    return $groups
}

# The stripe that takes a gate contact: the one of the given nets nearest to the centroid of the owner's gates,
# an inner stripe before an end stripe of a piece of diffusion on a tie.
proc tunrung::rows::contact_stripe {row gates stripes owner nets} {
    set xs {}
    foreach x [dict get $row gate_x] gate $gates {
        if {$gate eq $owner} {lappend xs $x}
    }
    set centre [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set best ""
    set index 0
    foreach x [dict get $row stripe_x] net $stripes {
        if {$net in $nets} {
            set key [list [expr {abs($x - $centre)}] [end_stripe $row $index]]
            if {$best eq "" || [lindex $key 0] < [lindex $best_key 0]
                    || ([lindex $key 0] == [lindex $best_key 0] && [lindex $key 1] < [lindex $best_key 1])} {
                set best $index
                set best_key $key
            }
        }
        incr index
    }
    if {$best eq ""} {error "no stripe of [join $nets { or }] for the gate contact of $owner"}
    return $best
}

# The x of a gate contact over the middle of the owner's gate nearest to the centroid of its gates, the
# leftmost on a tie, on the grid.
proc tunrung::rows::gate_contact_x {row gates owner l} {
    set grid $tunrung::rules::grid
    set lefts {}
    foreach left [dict get $row gate_left] gate $gates {
        if {$gate eq $owner} {lappend lefts $left}
    }
    set centre [expr {[tcl::mathop::+ {*}$lefts] / double([llength $lefts]) + $l / 2.0}]
    set best [lindex $lefts 0]
    foreach left $lefts {
        if {abs($left + $l / 2.0 - $centre) < abs($best + $l / 2.0 - $centre)} {set best $left}
    }
    return [expr {$best + $grid * ($l / (2 * $grid))}]
}

# 1 for the first or last stripe of a piece of diffusion, which lacks a gate on one side.
proc tunrung::rows::end_stripe {row index} {
    set left_stripes [dict get $row gate_stripe]
    set gate_right [expr {$index in $left_stripes}]
    set gate_left [expr {($index - 1) in $left_stripes}]
    return [expr {!($gate_right && $gate_left)}]
}

# One row in its own frame, with its diffusion from y = 0 to w. Stripes gives each stripe's net, and bus_y each
# net's bus as {bottom top} in this frame. Each bar is a dictionary of the owners whose gates it joins, its
# side (below or above the row), offset (from the diffusion to the bar), stripe (the stripe whose x takes the
# gate contact), contact_nets (the nets whose stripes may take it) or gate_contact (the contact sits over one
# of the owner's gates), and net (the bus that a metal1 strap takes the contact to). Dummy gates get their own
# contacts above the row, tied to the rail stripes beside them. Taps lists the places of tap stripes (see
# tunrung::fingers::row); a tap beside a dummy joins the dummies' contacts on local interconnect, any other
# runs up to the bus of the rail.
proc tunrung::rows::row {device w l gates breaks stripes bus_y bars {taps {}} {rail ""} {aligned {}}} {
    namespace upvar ::tunrung::rules licon licon li_enclosure li_enclosure poly_enclosure poly_enclosure \
        poly_endcap endcap polycontact_to_diff pc_to_diff m1_enclosure m1_enclosure \
        m1_enclosure_end m1_end diff_enclosure diff_enclosure grid grid
    set row [tunrung::fingers::row $device $w $l $gates $breaks $taps $aligned]
    if {[llength $stripes] != [llength [dict get $row stripe_x]]} {
        error "row: [llength $stripes] stripe nets for [llength [dict get $row stripe_x]] stripes"
    }
    set shapes [dict get $row shapes]
    set gate_left [dict get $row gate_left]
    set gate_stripe [dict get $row gate_stripe]
    set stripe_x [dict get $row stripe_x]
    set c [expr {$licon / 2}]

    # li stripes to the buses of their nets, with a contact there
    set low [expr {$diff_enclosure - $li_enclosure}]
    set high [expr {$w - $diff_enclosure + $li_enclosure}]
    foreach x $stripe_x net $stripes {
        lassign [dict get $bus_y $net] bottom top
        set centre [expr {($bottom + $top) / 2}]
        lappend shapes [tunrung::draw::rect li [expr {$x - $c}] [expr {min($low, $centre - $c)}] \
            [expr {$x + $c}] [expr {max($high, $centre + $c)}]]
        lappend shapes [tunrung::draw::rect mcon [expr {$x - $c}] [expr {$centre - $c}] [expr {$x + $c}] [expr {$centre + $c}]]
    }

    # dummy gates up to one poly pad for each run of dummies, so that neighbouring pads never face each other
    set dummy_contact_y [expr {$w + $pc_to_diff + $c + $poly_enclosure}]
    set pad [expr {max($l, $licon + 2 * $poly_enclosure)}]
    set extension [expr {$grid * int(ceil(($pad - $l) / (2.0 * $grid)))}]
    set contact_offset [expr {$grid * ($l / (2 * $grid))}]
    set pc_bottom [expr {$dummy_contact_y - $c}]
    set pad_bottom [expr {$pc_bottom - $poly_enclosure}]
    set pad_top [expr {$dummy_contact_y + $c + $poly_enclosure}]
    set count [llength $gates]
    set tap_at [dict create]
    foreach place [lsort -integer $taps] tx [dict get $row tap_x] {dict set tap_at $place $tx}
    foreach group [dummy_groups $gates [concat $breaks $taps]] {
        foreach i $group {
            set left [lindex $gate_left $i]
            lappend shapes [tunrung::draw::rect poly $left [expr {-$endcap}] [expr {$left + $l}] $pad_bottom]
            set cx [expr {$left + $contact_offset}]
            lappend shapes [tunrung::draw::rect pc [expr {$cx - $c}] $pc_bottom [expr {$cx + $c}] [expr {$dummy_contact_y + $c}]]
        }
        set first [lindex $group 0]
        set last [lindex $group end]
        lappend shapes [tunrung::draw::rect poly [expr {[lindex $gate_left $first] - $extension}] $pad_bottom \
            [expr {[lindex $gate_left $last] + $l + $extension}] $pad_top]
        set a [lindex $stripe_x [lindex $gate_stripe $first]]
        set b [lindex $stripe_x [expr {[lindex $gate_stripe $last] + 1}]]
        # the bar reaches the taps on either side of the run
        if {[dict exists $tap_at $first]} {set a [dict get $tap_at $first]}
        if {[dict exists $tap_at [expr {$last + 1}]]} {set b [dict get $tap_at [expr {$last + 1}]]}
        lappend shapes [tunrung::draw::rect li [expr {$a - $c}] [expr {$dummy_contact_y - $c}] \
            [expr {$b + $c}] [expr {$dummy_contact_y + $c}]]
    }

    # taps: up to the dummies' bar beside them, or else up to the rail's bus
    set tap_low [expr {($tunrung::rules::tap_width - $licon) / 2 - $li_enclosure}]
    dict for {place tx} $tap_at {
        if {$place == 0 || $place == $count || [lindex $gates [expr {$place - 1}]] eq "dummy"
                || [lindex $gates $place] eq "dummy"} {
            lappend shapes [tunrung::draw::rect li [expr {$tx - $c}] $tap_low [expr {$tx + $c}] \
                [expr {$dummy_contact_y + $c}]]
            continue
        }
        if {![dict exists $bus_y $rail]} {error "row: a tap at gate $place needs the bus of the rail '$rail'"}
        lassign [dict get $bus_y $rail] bottom top
        set centre [expr {($bottom + $top) / 2}]
        lappend shapes [tunrung::draw::rect li [expr {$tx - $c}] $tap_low [expr {$tx + $c}] \
            [expr {max($high, $centre + $c)}]]
        lappend shapes [tunrung::draw::rect mcon [expr {$tx - $c}] [expr {$centre - $c}] [expr {$tx + $c}] \
            [expr {$centre + $c}]]
    }

    # active gates to their poly bars, each with a contact strapped to its bus on metal1
    set height [expr {$licon + 2 * ($poly_enclosure + 15)}]
    set joined {}
    foreach bar $bars {
        set owners [dict get $bar owners]
        if {[dict get $bar side] eq "below"} {
            set bar_top [expr {-[dict get $bar offset]}]
            set bar_bottom [expr {$bar_top - $height}]
        } else {
            set bar_bottom [expr {$w + [dict get $bar offset]}]
            set bar_top [expr {$bar_bottom + $height}]
        }
        if {[dict exists $bar stripe]} {
            set gx [lindex $stripe_x [dict get $bar stripe]]
        } elseif {[dict exists $bar gate_contact]} {
            set gx [gate_contact_x $row $gates [lindex $owners 0] $l]
        } else {
            set gx [lindex $stripe_x [contact_stripe $row $gates $stripes [lindex $owners 0] \
                [dict get $bar contact_nets]]]
        }
        set gy [expr {($bar_top + $bar_bottom) / 2}]
        set edges [list [expr {$gx - $c - $poly_enclosure}] [expr {$gx + $c + $poly_enclosure}]]
        foreach owner $gates left $gate_left {
            if {$owner ni $owners} continue
            set right [expr {$left + $l}]
            if {[dict get $bar side] eq "below"} {
                lappend shapes [tunrung::draw::rect poly $left $bar_bottom $right [expr {$w + $endcap}]]
            } else {
                lappend shapes [tunrung::draw::rect poly $left [expr {-$endcap}] $right $bar_top]
            }
            lappend edges $left $right
        }
        lappend joined {*}$owners
        lappend shapes [tunrung::draw::rect poly [tcl::mathfunc::min {*}$edges] $bar_bottom \
            [tcl::mathfunc::max {*}$edges] $bar_top]
        lassign [dict get $bus_y [dict get $bar net]] bottom top
        lappend shapes [tunrung::draw::rect pc [expr {$gx - $c}] [expr {$gy - $c}] [expr {$gx + $c}] [expr {$gy + $c}]]
        lappend shapes [tunrung::draw::rect li [expr {$gx - $c - $li_enclosure}] [expr {$gy - $c}] \
            [expr {$gx + $c + $li_enclosure}] [expr {$gy + $c}]]
        lappend shapes [tunrung::draw::rect mcon [expr {$gx - $c}] [expr {$gy - $c}] [expr {$gx + $c}] [expr {$gy + $c}]]
        lappend shapes [tunrung::draw::rect m1 [expr {$gx - $c - $m1_enclosure}] \
            [expr {min($gy - $c - $m1_end, $bottom)}] [expr {$gx + $c + $m1_enclosure}] \
            [expr {max($gy + $c + $m1_end, $top)}]]
    }
    foreach owner $gates {
        if {$owner ne "dummy" && $owner ni $joined} {error "row: no gate bar joins the gates of $owner"}
    }
    return [dict create shapes $shapes gate_x [dict get $row gate_x] stripe_x $stripe_x \
        pitch [dict get $row pitch] tap_x [dict get $row tap_x] extent [dict get $row extent]]
}

# Gates and stripe nets of a row from its order of drain-sharing finger pairs: dummies at both ends, each pair
# with the common net outside and the pair's own net between its gates. Private maps a pair's owner to its own
# net. With apart set, the dummies stand on their own pieces of diffusion, which the row's breaks give. Taps
# lists the gate indices where tap stripes stand (see tunrung::fingers::row); an inner one cuts the diffusion,
# and both of the new end stripes keep the net of the stripe that it cut. Preferred lists the places where a
# tap cuts no device's own net: the row's ends, the dummies and the common stripes between finger pairs.
proc tunrung::rows::layout {order dummies rail common private apart {taps {}}} {
    set gates [lrepeat $dummies dummy]
    foreach owner $order {
        lappend gates $owner $owner
    }
    lappend gates {*}[lrepeat $dummies dummy]
    set count [llength $gates]
    # the nets at each place between gates, as the net that ends the piece on its left and the one that
    # starts the piece on its right
    set places {}
    for {set i 0} {$i < $dummies} {incr i} {lappend places [list $rail $rail]}
    lappend places [list [expr {$apart ? $rail : $common}] $common]
    foreach owner $order {
        set net [dict get $private $owner]
        lappend places [list $net $net] [list $common $common]
    }
    lset places end [list $common [expr {$apart ? $rail : $common}]]
    for {set i 1} {$i < $dummies} {incr i} {lappend places [list $rail $rail]}
    lappend places [list $rail $rail]
    set breaks {}
    if {$apart} {lappend breaks $dummies [expr {$count - $dummies}]}
    set stripes {}
    set preferred {}
    for {set i 0} {$i <= $count} {incr i} {
        lassign [lindex $places $i] left right
        if {$i > 0 && $i < $count && ($i in $breaks || $i in $taps)} {
            lappend stripes $left $right
        } else {
            lappend stripes $left
        }
        if {$i <= $dummies || $i >= $count - $dummies || ($i - $dummies) % 2 == 0} {lappend preferred $i}
    }
    foreach tap $taps {
        if {$tap > 0 && $tap < $count && $tap ni $breaks} {lappend breaks $tap}
    }
    return [dict create gates $gates stripes $stripes breaks [lsort -integer $breaks] taps [lsort -integer $taps] \
        preferred $preferred]
}

# Two rows that together put every device's centroid at the centre. Counts gives each device's pairs in a
# row. Two devices of equal count cross-couple: the second row swaps them. Otherwise both rows are the same
# palindrome.
proc tunrung::rows::two_rows {what counts} {
    set devices [dict keys $counts]
    if {[llength $devices] == 2 && [lindex [dict values $counts] 0] == [lindex [dict values $counts] 1]} {
        lassign $devices a b
        set count [dict get $counts $a]
        if {$count % 2 == 0} {
            set first [tunrung::fingers::palindrome $what $counts]
        } else {
            set first {}
            for {set k 0} {$k < $count} {incr k} {lappend first $a $b}
        }
        set second [lmap owner $first {expr {$owner eq $a ? $b : $a}}]
        return [list $first $second]
    }
    set first [tunrung::fingers::palindrome $what $counts]
    return [list $first $first]
}

# Ring, buses and ports around the planned rows. Buses is a list of {net bottom top}. A net that stands twice
# is joined by a vertical metal1 bar outside the ring, on the side that joins gives it, and the net with the
# longer span lies outermost. Port order names the nets to label, each on its first bus.
proc tunrung::rows::finish {device tap_pitch shapes buses joins port_order} {
    namespace upvar ::tunrung::rules licon licon m1_enclosure_end m1_end ring_clearance clearance \
        tap_width tap_width well_enclosure well_enclosure bus_height bus_height m1_spacing m1_spacing
    set kind [tunrung::rules::device $device]
    set rail [dict get $kind rail]
    set c [expr {$licon / 2}]

    # guard ring around all but the buses
    lassign [tunrung::draw::bounds $shapes] x1 y1 x2 y2
    if {[dict get $kind well] ne ""} {
        set margin [expr {max($clearance, $well_enclosure + 200)}]
    } else {
        set margin $clearance
    }
    set ring [tunrung::guard_ring::plan [dict get $kind tap] $tap_pitch [expr {$x1 - $margin}] \
        [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    lappend shapes {*}[dict get $ring shapes]
    lassign [dict get $ring centre_line] cx1 cy1 cx2 cy2

    # buses across the ring; the rail bus lands on the ring at both ends
    lassign [list [expr {$cx1 - $c - $m1_end}] [expr {$cx2 + $c + $m1_end}]] rail_left rail_right
    set bus_left [expr {min($rail_left, $x1 - $margin - $tap_width)}]
    set bus_right [expr {max($rail_right, $x2 + $margin + $tap_width)}]
    set ends [dict create]
    set spans [dict create]
    foreach bus $buses {
        lassign $bus net bottom top
        dict set ends $net [list $bus_left $bus_right]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $bottom)}] [expr {max($high, $top)}]]
        } else {
            dict set spans $net [list $bottom $top]
        }
    }

    # joining bars outside the ring
    foreach side {left right} {
        set joined {}
        dict for {net side_of} $joins {
            if {$side_of eq $side} {
                lassign [dict get $spans $net] low high
                lappend joined [list $net [expr {$high - $low}]]
            }
        }
        set level 0
        foreach item [lsort -integer -index 1 $joined] {
            set net [lindex $item 0]
            lassign [dict get $spans $net] low high
            set step [expr {$level * ($bus_height + $m1_spacing)}]
            if {$side eq "left"} {
                set inner [expr {$bus_left - $m1_spacing - $step}]
                set outer [expr {$inner - $bus_height}]
                lappend shapes [tunrung::draw::rect m1 $outer $low $inner $high]
                dict set ends $net [list $outer [lindex [dict get $ends $net] 1]]
            } else {
                set inner [expr {$bus_right + $m1_spacing + $step}]
                set outer [expr {$inner + $bus_height}]
                lappend shapes [tunrung::draw::rect m1 $inner $low $outer $high]
                dict set ends $net [list [lindex [dict get $ends $net] 0] $outer]
            }
            incr level
        }
    }

    set labels [dict create]
    foreach bus $buses {
        lassign $bus net bottom top
        if {$net eq $rail} {
            set rect [tunrung::draw::rect m1 $rail_left $bottom $rail_right $top]
            set centre [expr {($bottom + $top) / 2}]
            foreach x [list $cx1 $cx2] {
                lappend shapes [tunrung::draw::rect mcon [expr {$x - $c}] [expr {$centre - $c}] \
                    [expr {$x + $c}] [expr {$centre + $c}]]
            }
        } else {
            lassign [dict get $ends $net] left right
            set rect [tunrung::draw::rect m1 $left $bottom $right $top]
        }
        lappend shapes $rect
        if {![dict exists $labels $net]} {
            dict set labels $net [concat [list $net m1] [lrange $rect 1 4]]
        }
    }
    set ports [lmap net $port_order {dict get $labels $net}]
    return [dict create shapes $shapes ports $ports ring $ring]
}

# SPICE devices and the placement records of rows of gates. Rows is a list of {gates gate_x y}. A device is
# named by its owner, an underscore and a count, so that no two names can meet.
proc tunrung::rows::records {rows pins} {
    set devices {}
    set index [dict create]
    set record {}
    set record_y {}
    foreach row $rows {
        lassign $row gates gate_x y
        foreach owner $gates x $gate_x {
            dict incr index $owner
            set number [dict get $index $owner]
            if {$owner eq "dummy"} {
                lappend devices [concat [list DUMMY_$number] [dict get $pins dummy]]
            } else {
                lappend devices [concat [list ${owner}_$number] [dict get $pins $owner]]
            }
            lappend record $owner [format %.1f $x]
            lappend record_y $owner [format %.1f $y]
        }
    }
    return [dict create devices $devices record $record record_y $record_y]
}

# The plan that a row generator returns: shapes, ports and ring from finish, the placement records as
# properties, the supply use of the rail and the subcircuit.
proc tunrung::rows::plan {generator cell kind w l tap_pitch parameters finished placed pins ports} {
    set shapes [dict get $finished shapes]
    set records [records $placed $pins]
    set all_gates [concat {*}[lmap row $placed {lindex $row 0}]]
    set rail [dict get $kind rail]
    set properties [dict create \
        tunrung_generator $generator \
        tunrung_fingers [dict get $records record] \
        tunrung_fingers_y [dict get $records record_y] \
        tunrung_ring [list ring1 [dict get $kind tap] pitch_nm $tap_pitch encloses [lsort -unique $all_gates]] \
        tunrung_parameters [list {*}$parameters]]
    return [dict create cell $cell shapes $shapes ports [dict get $finished ports] properties $properties \
        supplies [dict create $rail [dict get $kind rail_use]] \
        bbox [tunrung::draw::bounds $shapes] ring [dict get $finished ring] record [dict get $records record] \
        record_y [dict get $records record_y] \
        subckt [dict create ports $ports devices [lmap device [dict get $records devices] {
            list [lindex $device 0] [concat [lrange $device 1 3] [list $rail]] [dict get $kind model] $w $l
        }]]]
}

# Latch-up. Magic's full DRC of the kit (rules LU.2 and LU.3) grows every tap contact by 14.915 um, so every
# point of n-diffusion must lie within 15 um of a p-tap contact's centre and every point of p-diffusion within
# 15 um of an n-tap contact's centre, along x and along y alike. The guard ring's contacts stand at most
# tap_pitch apart, and the key's bound of twice that reach lets the ring reach everything within 15 um of its
# centre line. A stripe of diffusion that the ring does not reach needs a tap stripe in its row.
# The indices of the stripes that no tap reaches in some row. Rows is a list of dictionaries, one for each
# placed row: x, the offset of its frame in x; y1 and y2, its diffusion in y; stripe_x and tap_x, the centres of
# its stripes and taps in its frame. Ring is the ring's centre line {cx1 cy1 cx2 cy2}.
proc tunrung::rows::uncovered {rows ring} {
    set reach $tunrung::rules::latchup_reach
    set half [expr {$tunrung::rules::licon / 2 + $tunrung::rules::licon_to_gate}]
    lassign $ring cx1 cy1 cx2 cy2
    set result {}
    foreach row $rows {
        set x [dict get $row x]
        # the ring's sides below and above reach the whole row, or no part of its height in between
        if {[dict get $row y2] <= $cy1 + $reach || [dict get $row y1] >= $cy2 - $reach
                || $cy1 + $reach >= $cy2 - $reach} continue
        # the taps stand in order along the row, so the nearest on either side of a stripe decide
        set taps [dict get $row tap_x]
        set index 0
        foreach sx [dict get $row stripe_x] {
            set a [expr {$x + $sx - $half}]
            set b [expr {$x + $sx + $half}]
            set covered [expr {$b <= $cx1 + $reach || $a >= $cx2 - $reach}]
            set near [lsearch -bisect -real $taps $sx]
            foreach k [list $near [expr {$near + 1}]] {
                if {$covered || $k < 0 || $k >= [llength $taps]} continue
                set tx [expr {$x + [lindex $taps $k]}]
                if {$a >= $tx - $reach && $b <= $tx + $reach} {set covered 1}
            }
            if {!$covered} {lappend result $index}
            incr index
        }
    }
    return [lsort -integer -unique $result]
}

# The inner taps with a dummy on either side. In two rows of a pair, which stand a finger pitch apart in x,
# the rail stripes of the dummies in one row meet those of the other on the rail's bus, so these taps keep the
# stripes clear of each other (see tunrung::fingers::row).
proc tunrung::rows::dummy_taps {gates taps} {
    set result {}
    foreach tap $taps {
        if {$tap > 0 && $tap < [llength $gates] && [lindex $gates [expr {$tap - 1}]] eq "dummy"
                && [lindex $gates $tap] eq "dummy"} {
            lappend result $tap
        }
    }
    return $result
}

# The geometry of the row of a spec (see latchup_taps) with the given taps.
proc tunrung::rows::spec_row {spec taps} {
    dict with spec {}
    set aligned [expr {$align ? [dummy_taps $gates $taps] : {}}]
    return [tunrung::fingers::row $device $w $l $gates [concat $breaks $taps] $taps $aligned]
}

# The place of a stripe along a row, comparable across tap sets: twice the number of gates on its left, and one
# more for the stripe that starts a piece where the row is cut.
proc tunrung::rows::stripe_place {geometry index} {
    set gate_stripe [dict get $geometry gate_stripe]
    set left [expr {[lsearch -bisect -integer $gate_stripe [expr {$index - 1}]] + 1}]
    set before [expr {$index == 0 ? -1 : [lsearch -bisect -integer $gate_stripe [expr {$index - 2}]] + 1}]
    return [expr {2 * $left + ($before == $left)}]
}

# The row of a spec with the given taps, placed as the frames give, and the first of its stripes out of reach:
# a list of the row's geometry, the stripe's index and its place along the row, or an empty index and a place
# past the row's end when every stripe is reached. Right is the row's end in x as the ring was planned; the
# ring keeps its distance from the row's ends as taps widen it.
proc tunrung::rows::first_missing {spec taps frames ring right} {
    set geometry [spec_row $spec $taps]
    lassign $ring cx1 cy1 cx2 cy2
    set moved [list $cx1 $cy1 [expr {$cx2 + [lindex [dict get $geometry extent] 1] - $right}] $cy2]
    set placed [lmap frame $frames {
        dict merge $frame [dict create stripe_x [dict get $geometry stripe_x] tap_x [dict get $geometry tap_x]]
    }]
    set missing [uncovered $placed $moved]
    if {[llength $missing] == 0} {return [list $geometry {} [expr {2 * [llength [dict get $spec gates]] + 2}]]}
    return [list $geometry [lindex $missing 0] [stripe_place $geometry [lindex $missing 0]]]
}

# The tap places of a row that keep every stripe of the placed rows within reach of a tap. Spec gives the row:
# device, w, l, gates, breaks (without the taps'), preferred (the places where a tap cuts no device's own net)
# and align (1 where the taps among dummies must keep the stripes clear of a second row, see dummy_taps).
# Frames gives each placed row's x, y1 and y2, and ring the ring's centre line as planned with the current
# taps. Every row of a cell holds the same gates in the same places, so the rows share one set of taps, and
# the set is symmetric about the row's middle, which keeps each device's centroid. Returns the taps unchanged
# when nothing is out of reach, or a larger set. Each step adds the symmetric pair of places that reaches
# furthest along the row past the first stripe out of reach; a place that cuts a device's own net between its
# two gates is taken only where no other place reaches that stripe.
proc tunrung::rows::latchup_taps {what spec frames ring taps} {
    set count [llength [dict get $spec gates]]
    set right [lindex [dict get [spec_row $spec $taps] extent] 1]
    lassign [first_missing $spec $taps $frames $ring $right] geometry index first
    if {$index eq ""} {return $taps}
    # a tap stands within a span of its place's stripe and moves the stripes past it by at most a span
    namespace upvar ::tunrung::rules latchup_reach reach licon licon licon_to_gate to_gate \
        diff_spacing diff_spacing tap_width tap_width
    set pitch [expr {[dict get $spec l] + $licon + 2 * $to_gate}]
    set window [expr {$reach + 2 * ($licon + 2 * $to_gate + 2 * $diff_spacing + $tap_width + $pitch)}]
    while {$index ne ""} {
        set stripe_x [dict get $geometry stripe_x]
        set target [lindex $stripe_x $index]
        set best [dict create 1 {} 0 {}]
        for {set place 0} {$place <= $count} {incr place} {
            if {$place in $taps} continue
            set at [expr {$place == $count ? [lindex $stripe_x end]
                : [lindex $stripe_x [lindex [dict get $geometry gate_stripe] $place]]}]
            if {abs($at - $target) > $window} continue
            set trial [lsort -integer -unique [list {*}$taps $place [expr {$count - $place}]]]
            set score [lindex [first_missing $spec $trial $frames $ring $right] 2]
            if {$score <= $first} continue
            set key [expr {$place in [dict get $spec preferred]}]
            set held [dict get $best $key]
            if {$held eq "" || $score > [lindex $held 1]} {dict set best $key [list $trial $score]}
        }
        if {[dict get $best 1] ne ""} {
            set taps [lindex [dict get $best 1] 0]
        } elseif {[dict get $best 0] ne ""} {
            set taps [lindex [dict get $best 0] 0]
        } else {
            error "$what: no tap stripe in the row brings its diffusion within\
                   [tunrung::params::um $reach] um of a tap (LU.2, LU.3)"
        }
        lassign [first_missing $spec $taps $frames $ring $right] geometry index first
    }
    return $taps
}
