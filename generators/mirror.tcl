# Common-centroid current mirrors in one row, with dummies and a guard ring.

namespace eval tunrung::mirror {}

# What names the parameters in messages, such as the parameter file's path; by default the cell.
proc tunrung::mirror::plan {parameters {what ""}} {
    set what [tunrung::params::subject $what $parameters mirror]
    set p [tunrung::params::check $what $parameters {
        {generator name -}
        {cell name -}
        {device device -}
        {w width -}
        {l gate_length -}
        {fingers counts -}
        {dummies count 1 1}
        {tap_pitch length 1.0}
    }]
    dict with p {}
    if {$generator ne "mirror"} {
        error "$what: the key 'generator' is '$generator', not 'mirror'"
    }
    set kind [tunrung::rules::device $device]
    set rail [dict get $kind rail]
    if {[dict size $fingers] < 2} {
        error "$what: the key 'fingers' must name at least two devices with their finger counts"
    }
    tunrung::params::check_instance_names $what fingers [dict keys $fingers]
    set pairs [dict create]
    dict for {net count} $fingers {
        tunrung::params::check_reserved $what fingers $net [list $rail] "the rail $rail"
        if {$count < 2 || $count % 2} {
            error "$what: the key 'fingers' gives $net '$count' fingers, not an even count of at least 2"
        }
        dict set pairs $net [expr {$count / 2}]
    }
    tunrung::params::check_row_fingers $what [expr {[tcl::mathop::+ {*}[dict values $fingers]] + 2 * $dummies}]
    set input [lindex [dict keys $fingers] 0]
    set order [tunrung::fingers::palindrome $what $pairs]

    # gate owners and stripe nets, left to right
    set gates [lrepeat $dummies dummy]
    set stripes [lrepeat $dummies $rail]
    foreach net $order {
        lappend gates $net $net
        lappend stripes $rail $net
    }
    lappend stripes $rail
    lappend gates {*}[lrepeat $dummies dummy]
    lappend stripes {*}[lrepeat $dummies $rail]

    namespace upvar ::tunrung::rules licon licon li_enclosure li_enclosure poly_enclosure poly_enclosure \
        poly_endcap endcap polycontact_to_diff pc_to_diff mcon mcon m1_enclosure m1_enclosure \
        m1_enclosure_end m1_end bus_height bus_height bus_spacing bus_spacing ring_clearance clearance \
        li_width li_width poly_spacing poly_spacing

    set row [tunrung::fingers::row $device $w $l $gates]
    set shapes [dict get $row shapes]
    set gate_x [dict get $row gate_x]
    set stripe_x [dict get $row stripe_x]
    set c [expr {$licon / 2}]

    # buses above the row: the input first, the rail last
    set nets [list $input]
    foreach net [dict keys $fingers] {
        if {$net ne $input} {lappend nets $net}
    }
    lappend nets $rail
    set dummy_contact_y [expr {$w + $pc_to_diff + $c + $poly_enclosure}]
    set first_bus [expr {$dummy_contact_y + $c + $poly_enclosure + 300}]
    set bus_y [dict create]
    set k 0
    foreach net $nets {
        set bottom [expr {$first_bus + $k * ($bus_height + $bus_spacing)}]
        dict set bus_y $net [list $bottom [expr {$bottom + $bus_height}]]
        incr k
    }

    # li stripes up to their own bus, with a contact there
    foreach x $stripe_x net $stripes {
        lassign [dict get $bus_y $net] bottom top
        set centre [expr {($bottom + $top) / 2}]
        lappend shapes [tunrung::draw::rect li [expr {$x - $c}] [expr {$tunrung::rules::diff_enclosure - $li_enclosure}] \
            [expr {$x + $c}] [expr {$centre + $c}]]
        lappend shapes [tunrung::draw::rect mcon [expr {$x - $c}] [expr {$centre - $c}] [expr {$x + $c}] [expr {$centre + $c}]]
    }

    # active gates down to a poly bar below the row
    set bar_top [expr {-max($endcap, 200)}]
    set bar_bottom [expr {$bar_top - ($licon + 2 * ($poly_enclosure + 15))}]
    set half_l [expr {$l / 2.0}]
    set active {}
    foreach x $gate_x owner $gates {
        set left [expr {round($x - $half_l)}]
        set right [expr {round($x + $half_l)}]
        if {$owner eq "dummy"} {
            set pad [expr {max($l, $licon + 2 * $poly_enclosure)}]
            set pad_left [expr {round($x - $pad / 2.0)}]
            set pad_right [expr {round($x + $pad / 2.0)}]
            set pc_bottom [expr {$dummy_contact_y - $c}]
            set pad_bottom [expr {$pc_bottom - $poly_enclosure}]
            lappend shapes [tunrung::draw::rect poly $left [expr {-$endcap}] $right $pad_bottom]
            lappend shapes [tunrung::draw::rect poly $pad_left $pad_bottom $pad_right \
                [expr {$dummy_contact_y + $c + $poly_enclosure}]]
            set cx [expr {round($x)}]
            lappend shapes [tunrung::draw::rect pc [expr {$cx - $c}] $pc_bottom [expr {$cx + $c}] [expr {$dummy_contact_y + $c}]]
        } else {
            lappend shapes [tunrung::draw::rect poly $left $bar_bottom $right [expr {$w + $endcap}]]
            lappend active $left $right
        }
    }
    set bar_left [tcl::mathfunc::min {*}$active]
    set bar_right [tcl::mathfunc::max {*}$active]
    lappend shapes [tunrung::draw::rect poly $bar_left $bar_bottom $bar_right $bar_top]

    # dummy gates tied to the rail stripes beside them
    for {set side 0} {$side < 2} {incr side} {
        if {$side == 0} {
            set a [lindex $stripe_x 0]
            set b [lindex $stripe_x $dummies]
        } else {
            set a [lindex $stripe_x end-$dummies]
            set b [lindex $stripe_x end]
        }
        lappend shapes [tunrung::draw::rect li [expr {$a - $c}] [expr {$dummy_contact_y - $c}] \
            [expr {$b + $c}] [expr {$dummy_contact_y + $c}]]
    }

    # gate contact under the first input drain, strapped up to the input bus on metal1
    set gx [lindex $stripe_x [lsearch $stripes $input]]
    set gy [expr {($bar_top + $bar_bottom) / 2}]
    lappend shapes [tunrung::draw::rect pc [expr {$gx - $c}] [expr {$gy - $c}] [expr {$gx + $c}] [expr {$gy + $c}]]
    lappend shapes [tunrung::draw::rect li [expr {$gx - $c - $li_enclosure}] [expr {$gy - $c}] \
        [expr {$gx + $c + $li_enclosure}] [expr {$gy + $c}]]
    lappend shapes [tunrung::draw::rect mcon [expr {$gx - $c}] [expr {$gy - $c}] [expr {$gx + $c}] [expr {$gy + $c}]]
    lappend shapes [tunrung::draw::rect m1 [expr {$gx - $c - $m1_enclosure}] [expr {$gy - $c - $m1_end}] \
        [expr {$gx + $c + $m1_enclosure}] [lindex [dict get $bus_y $input] 1]]

    # guard ring around all but the buses
    lassign [tunrung::draw::bounds $shapes] x1 y1 x2 y2
    set tap [dict get $kind tap]
    if {[dict get $kind well] ne ""} {
        set margin [expr {max($clearance, $tunrung::rules::well_enclosure + 200)}]
    } else {
        set margin $clearance
    }
    set ring [tunrung::guard_ring::plan $tap $tap_pitch [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    lappend shapes {*}[dict get $ring shapes]
    lassign [dict get $ring outer] X1 Y1 X2 Y2
    lassign [dict get $ring centre_line] cx1 cy1 cx2 cy2

    # buses across the ring; the rail bus lands on the ring at both ends
    set ports {}
    lassign [list [expr {$cx1 - $c - $m1_end}] [expr {$cx2 + $c + $m1_end}]] rail_left rail_right
    set bus_left [expr {min($rail_left, $x1 - $margin - $tunrung::rules::tap_width)}]
    set bus_right [expr {max($rail_right, $x2 + $margin + $tunrung::rules::tap_width)}]
    foreach net $nets {
        lassign [dict get $bus_y $net] bottom top
        if {$net eq $rail} {
            set bus [tunrung::draw::rect m1 $rail_left $bottom $rail_right $top]
            set centre [expr {($bottom + $top) / 2}]
            foreach x [list $cx1 $cx2] {
                lappend shapes [tunrung::draw::rect mcon [expr {$x - $c}] [expr {$centre - $c}] \
                    [expr {$x + $c}] [expr {$centre + $c}]]
            }
        } else {
            set bus [tunrung::draw::rect m1 $bus_left $bottom $bus_right $top]
        }
        lappend shapes $bus
        lappend ports [concat [list $net m1] [lrange $bus 1 4]]
    }

    set record {}
    foreach x $gate_x owner $gates {
        lappend record $owner [format %.1f $x]
    }
    set properties [dict create \
        tunrung_generator mirror \
        tunrung_fingers $record \
        tunrung_ring [list ring1 $tap pitch_nm $tap_pitch encloses [lsort -unique $gates]] \
        tunrung_parameters [list {*}$parameters]]
    set devices {}
    set index [dict create]
    foreach owner $gates {
        dict incr index $owner
        if {$owner eq "dummy"} {
            lappend devices [list DUMMY[dict get $index $owner] $rail $rail $rail]
        } else {
            lappend devices [list $owner[dict get $index $owner] $owner $input $rail]
        }
    }
    return [dict create cell $cell shapes $shapes ports $ports properties $properties \
        supplies [dict create $rail [dict get $kind rail_use]] \
        bbox [tunrung::draw::bounds $shapes] ring $ring record $record \
        subckt [list $cell [concat [lrange $nets 0 end-1] [list $rail]] $devices \
            [dict get $kind model] $w $l $rail]]
}
