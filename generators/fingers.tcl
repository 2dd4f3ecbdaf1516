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
# indices before which the diffusion is cut, so that each piece has its own end stripes. Returns the shapes,
# the x centres of gates and stripes, each gate's left edge and the index of the stripe to its left.
proc tunrung::fingers::row {device w l gates {breaks {}}} {
    namespace upvar ::tunrung::rules licon licon licon_to_gate to_gate diff_enclosure enclosure \
        diff_spacing diff_spacing
    set kind [tunrung::rules::device $device]
    set stripe [expr {$licon + 2 * $to_gate}]
    set pitch [expr {$l + $stripe}]
    set count [llength $gates]
    set shapes {}
    set gate_x {}
    set gate_left {}
    set gate_stripe {}
    set stripe_x {}
    set start 0
    set x 0
    for {set i 0} {$i <= $count} {incr i} {
        if {$i == $count || ($i > 0 && $i in $breaks)} {
            # close the piece with its end stripe
            lappend stripe_x [expr {$x + $stripe / 2}]
            lappend shapes [tunrung::draw::rect [dict get $kind diff_contact] \
                [expr {$x + $to_gate}] $enclosure [expr {$x + $to_gate + $licon}] [expr {$w - $enclosure}]]
            lappend shapes [tunrung::draw::rect [dict get $kind diff] $start 0 [expr {$x + $stripe}] $w]
            if {$i == $count} break
            set start [expr {$x + $stripe + $diff_spacing}]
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
    return [dict create shapes $shapes gate_x $gate_x gate_left $gate_left gate_stripe $gate_stripe \
        stripe_x $stripe_x pitch $pitch stripe $stripe]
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
