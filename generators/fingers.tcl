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

# The geometry of one row. Gates is the list of gate owners from left to right, stripes the list of
# diffusion stripe nets (one more than the gates). Returns the shapes and the x centres of gates and stripes.
proc tunrung::fingers::row {device w l gates} {
    namespace upvar ::tunrung::rules licon licon licon_to_gate to_gate diff_enclosure enclosure \
        poly_endcap endcap
    set kind [tunrung::rules::device $device]
    set stripe [expr {$licon + 2 * $to_gate}]
    set pitch [expr {$l + $stripe}]
    set count [llength $gates]
    set shapes {}
    lappend shapes [tunrung::draw::rect [dict get $kind diff] 0 0 [expr {$count * $pitch + $stripe}] $w]
    set gate_x {}
    set stripe_x {}
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$i * $pitch}]
        lappend stripe_x [expr {$x + $stripe / 2}]
        lappend shapes [tunrung::draw::rect [dict get $kind diff_contact] \
            [expr {$x + $to_gate}] $enclosure [expr {$x + $to_gate + $licon}] [expr {$w - $enclosure}]]
        if {$i < $count} {
            lappend gate_x [expr {$x + $stripe + $l / 2.0}]
        }
    }
    return [dict create shapes $shapes gate_x $gate_x stripe_x $stripe_x pitch $pitch stripe $stripe]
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
    if {[dict size $counts] == 0} {
        error "placement record: no matched device"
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

# The placement record that a generated cell carries in its .mag file.
proc tunrung::fingers::read_record {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line {^string tunrung_fingers (.*)$} $text -> record]} {
        error "$path has no tunrung_fingers record"
    }
    return $record
}
