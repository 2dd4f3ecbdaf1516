# Finger rows: the matching pattern and the geometry of one row of shared-diffusion fingers.

namespace eval tunrung::fingers {}

# Order drain-sharing finger pairs as a palindrome, so that every device has its centroid at the row centre.
# Counts is a dictionary of device name and pair count; at most one device may have an odd count.
proc tunrung::fingers::palindrome {what counts} {
    set odd {}
    set half [dict create]
    dict for {device count} $counts {
        if {$count % 2} {lappend odd $device}
        dict set half $device [expr {$count / 2}]
    }
    if {[llength $odd] > 1} {
        error "$what: the key 'fingers' gives [join $odd { and }] an odd number of finger pairs,\
               which no common-centroid row can split"
    }
    # Left half: take the device with the most pairs left, first listed on a tie.
    set left {}
    while {1} {
        set best ""
        dict for {device count} $half {
            if {$count > 0 && ($best eq "" || $count > [dict get $half $best])} {set best $device}
        }
        if {$best eq ""} break
        lappend left $best
        dict incr half $best -1
    }
    return [concat $left $odd [lreverse $left]]
}

# The geometry of one row. Gates is the list of gate owners from left to right. Breaks lists the gate
# indices before which the diffusion is cut, so that each piece has its own end stripes. Taps lists the places
# of tap stripes by the same indices: a tap at 0 < i < count cuts the diffusion there and stands in the gap, one
# at 0 or at count stands outside the row's first or last piece. Returns the shapes, the x centres of gates and
# stripes, each gate's left edge and the index of the stripe to its left, the x centres of the taps and the
# row's extent in x. At the inner taps listed in aligned, the stripes on either side stand a whole number of
# finger pitches apart wherever the tap's own width would bring them within a contact's clearance of that, so
# that the row's stripes keep clear of those of a row beside it one pitch along.
proc tunrung::fingers::row {device w l gates {breaks {}} {taps {}} {aligned {}}} {
    namespace upvar ::tunrung::rules licon licon licon_to_gate to_gate diff_enclosure enclosure \
        diff_spacing diff_spacing tap_width tap_width
    set kind [tunrung::rules::device $device]
    set stripe [expr {$licon + 2 * $to_gate}]
    set pitch [expr {$l + $stripe}]
    set count [llength $gates]
    set shapes {}
    set gate_x {}
    set gate_left {}
    set gate_stripe {}
    set stripe_x {}
    set tap_x {}
    set x 0
    # a tap stands a diff/tap.3 spacing from the diffusion on either side
    if {0 in $taps} {
        lappend tap_x [expr {$tap_width / 2}]
        set x [expr {$tap_width + $diff_spacing}]
    }
    set start $x
    for {set i 0} {$i <= $count} {incr i} {
        if {$i == $count || ($i > 0 && ($i in $breaks || $i in $taps))} {
            # close the piece with its end stripe
            lappend stripe_x [expr {$x + $stripe / 2}]
            lappend shapes [tunrung::draw::rect [dict get $kind diff_contact] \
                [expr {$x + $to_gate}] $enclosure [expr {$x + $to_gate + $licon}] [expr {$w - $enclosure}]]
            lappend shapes [tunrung::draw::rect [dict get $kind diff] $start 0 [expr {$x + $stripe}] $w]
            set end [expr {$x + $stripe}]
            if {$i in $taps} {
                # from this end stripe to the next piece's first, with the tap in the middle
                set span [expr {$stripe + 2 * $diff_spacing + $tap_width}]
                set off [expr {abs($span - $pitch * round(double($span) / $pitch))}]
                if {$i in $aligned && $i < $count && $off > 0
                        && $off < $tunrung::rules::mcon + $tunrung::rules::mcon_spacing} {
                    set span [expr {$pitch * int(ceil(double($span) / $pitch))}]
                }
                set tx [expr {$x + $stripe / 2 + $tunrung::rules::grid * ($span / (2 * $tunrung::rules::grid))}]
                lappend tap_x $tx
                set end [expr {$tx + $tap_width / 2}]
                set start [expr {$x + $span}]
            } else {
                set start [expr {$x + $stripe + $diff_spacing}]
            }
            if {$i == $count} break
            set x $start
        }
        lappend stripe_x [expr {$x + $stripe / 2}]
        lappend shapes [tunrung::draw::rect [dict get $kind diff_contact] \
            [expr {$x + $to_gate}] $enclosure [expr {$x + $to_gate + $licon}] [expr {$w - $enclosure}]]
        lappend gate_stripe [expr {[llength $stripe_x] - 1}]
        lappend gate_left [expr {$x + $stripe}]
        lappend gate_x [expr {$x + $stripe + $l / 2.0}]
        set x [expr {$x + $pitch}]
    }
    # each tap's contact runs the row's height, enclosed by the tap as the ring's contacts are
    set tap [tunrung::rules::tap [dict get $kind tap]]
    set inset [expr {($tap_width - $licon) / 2}]
    set c [expr {$licon / 2}]
    foreach tx $tap_x {
        lappend shapes [tunrung::draw::rect [dict get $tap diff] [expr {$tx - $tap_width / 2}] 0 \
            [expr {$tx + $tap_width / 2}] $w]
        lappend shapes [tunrung::draw::rect [dict get $tap contact] [expr {$tx - $c}] $inset [expr {$tx + $c}] \
            [expr {$w - $inset}]]
    }
    return [dict create shapes $shapes gate_x $gate_x gate_left $gate_left gate_stripe $gate_stripe \
        stripe_x $stripe_x pitch $pitch stripe $stripe tap_x $tap_x extent [list 0 $end]]
}

# Device centroids from a placement record of {owner x} pairs; dummies are left out.
proc tunrung::fingers::centroids {record} {
    if {[catch {llength $record} length] || $length % 2} {
        error "placement record: not a list of owners and positions"
    }
    set sums [dict create]
    set counts [dict create]
    foreach {owner x} $record {
        if {![string is double -strict $x]} {
            error "placement record: the position '$x' of '$owner' is not a number"
        }
        if {$owner eq "dummy"} continue
        dict incr counts $owner
        if {![dict exists $sums $owner]} {dict set sums $owner 0.0}
        dict set sums $owner [expr {[dict get $sums $owner] + $x}]
    }
    if {[dict size $counts] < 2} {
        error "placement record: no matched device, or only one"
    }
    set result [dict create]
    dict for {owner sum} $sums {
        dict set result $owner [expr {$sum / [dict get $counts $owner]}]
    }
    return $result
}

# The largest distance between the centroids of matched devices, in the record's units.
proc tunrung::fingers::centroid_spread {record} {
    set values [dict values [centroids $record]]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [expr {$high - $low}]
}

# A row is common-centroid when its matched devices' centroids lie within one grid step.
proc tunrung::fingers::check_centroid {record} {
    set spread [centroid_spread $record]
    if {$spread > $tunrung::rules::grid} {
        set parts {}
        dict for {owner x} [centroids $record] {lappend parts "$owner at [format %.1f $x]"}
        error "centroids differ by [format %.1f $spread] nm: [join $parts {, }]"
    }
    return $spread
}

# A placement record that a generated cell carries in its .mag file: tunrung_fingers with each finger's
# owner and x, tunrung_fingers_y with the same fingers' owner and y. A long record stands in numbered parts.
proc tunrung::fingers::read_record {path {key tunrung_fingers}} {
    if {![file readable $path]} {error "cannot read $path"}
    set f [open $path]
    set text [read $f]
    close $f
    if {[regexp -line "^string $key (.*)\$" $text -> record]} {
        return $record
    }
    set parts [dict create]
    foreach {line number part} [regexp -all -inline -line "^string ${key}_(\\d+) (.*)\$" $text] {
        if {[dict exists $parts $number]} {error "$path: the part $number of $key appears twice"}
        dict set parts $number $part
    }
    if {[dict size $parts] == 0} {
        error "$path has no $key record"
    }
    set record {}
    for {set number 1} {$number <= [dict size $parts]} {incr number} {
        if {![dict exists $parts $number]} {error "$path: the part $number of $key is missing"}
        lappend record {*}[dict get $parts $number]
    }
    return $record
}

# The x and y records of a cell name the same fingers in the same order.
proc tunrung::fingers::check_same_fingers {x_record y_record} {
    if {[catch {llength $x_record} x_length] || [catch {llength $y_record} y_length] || $x_length != $y_length} {
        error "placement record: the x and y records differ in length"
    }
    foreach {owner x} $x_record {other y} $y_record {
        if {$owner ne $other} {
            error "placement record: the x record has '$owner' where the y record has '$other'"
        }
    }
}
