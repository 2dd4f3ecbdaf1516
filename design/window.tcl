# The full-scale window of the architecture: range margins and DNL from gain for a trimmed code width.

namespace eval window {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lsb 4.6875e-3
    variable bottom 0.2
    variable top 1.4
    variable divider 5
    variable top_code 247
    # The specification's range margin and DNL rows
    variable margin_limit_mv 12.0
    variable dnl_limit 0.5
}
source [file join $window::root design mismatch.tcl]

# One part at the input: W is the code width after trim and v0 the ramp start at the comparator, both in V. q is the
# trim error and d the signed slope drift from 27 C and 1.8 V, both as fractions. The margins come out in mV at the
# comparator and the DNL in LSB.
proc window::point {W q d v0} {
    variable lsb
    variable bottom
    variable top
    variable divider
    variable top_code
    set widest [expr {$W * (1 + $q) * (1 + $d)}]
    set narrowest [expr {$W * (1 - $q) * (1 + $d)}]
    return [dict create \
        top_mv [expr {1e3 * ($divider * $v0 + $top_code * $narrowest - $top) / $divider}] \
        bottom_mv [expr {1e3 * ($bottom - $divider * $v0 - $widest) / $divider}] \
        dnl_high [expr {$widest / $lsb - 1}] \
        dnl_low [expr {$narrowest / $lsb - 1}]]
}

# Rows {name W q d v0_low v0_high}, one a corner and temperature. The low V0 sets the top margin and the high V0
# the bottom margin. Returns a dict of top_mv, bottom_mv and dnl_high, each {value name} of the worst row.
proc window::worst {rows} {
    if {[llength $rows] == 0} {error "no rows for the window"}
    set names {}
    set worst [dict create]
    foreach row $rows {
        if {[llength $row] != 6} {
            error "the window row '$row' has [llength $row] fields, not the 6 of {name W q d v0_low v0_high}"
        }
        set values [lassign $row name]
        if {$name in $names} {error "the window row $name is given twice"}
        lappend names $name
        lassign [lmap value $values label {W q d v0_low v0_high} {
            mismatch::decimal $value "the window row $name, $label"
        }] W q d v0_low v0_high
        if {$W <= 0} {error "the window row $name has a code width of $W V"}
        if {$q < 0 || $q >= 1} {error "the window row $name has a trim error of $q"}
        if {$d <= -1} {error "the window row $name has a drift of $d"}
        set low [point $W $q $d $v0_low]
        set high [point $W $q $d $v0_high]
        foreach {key value greatest} [list top_mv [dict get $low top_mv] 0 bottom_mv [dict get $high bottom_mv] 0 \
                dnl_high [dict get $low dnl_high] 1] {
            if {![dict exists $worst $key]} {
                dict set worst $key [list $value $name]
                continue
            }
            set previous [lindex [dict get $worst $key] 0]
            if {$greatest ? $value > $previous : $value < $previous} {
                dict set worst $key [list $value $name]
            }
        }
    }
    return $worst
}

# The sentences for every worst figure past its row's limit, empty when the window closes.
proc window::verdict {worst} {
    variable margin_limit_mv
    variable dnl_limit
    set failures {}
    foreach {key what} {top_mv "top range margin" bottom_mv "bottom range margin"} {
        lassign [dict get $worst $key] value name
        if {$value < $margin_limit_mv} {
            lappend failures [format "the %s is %.2f mV at %s, below %.0f mV" $what $value $name $margin_limit_mv]
        }
    }
    lassign [dict get $worst dnl_high] value name
    if {$value > $dnl_limit} {
        lappend failures [format "the DNL from gain is %+.3f LSB at %s, above %.1f LSB" $value $name $dnl_limit]
    }
    return $failures
}
