# Bias currents that the reference hands to the other blocks, as laws over the check points.

source [file join [file dirname [file normalize [info script]]] ramp.tcl]

namespace eval sizing::laws {
    variable sizes ""
}

# The ramp's sizes, which hold the reference's, sized once from the table.
proc sizing::laws::sizes {table} {
    variable sizes
    if {$sizes eq ""} {set sizes [sizing::ramp::size $table]}
    return $sizes
}

# Law ptat is the beta multiplier's current, law flat the compensated sum that feeds the ramp; each scaled to
# NOMINAL at tt, 27 C, 1.8 V.
proc sizing::laws::current {table law nominal point} {
    set sizes [sizes $table]
    switch -- $law {
        ptat {
            set reference [dict get $sizes reference]
            set value [dict get [sizing::reference::solve $table $reference $point] ptat_current]
            set base [dict get [sizing::reference::solve $table $reference [sizing::tt]] ptat_current]
        }
        flat {
            set value [dict get [sizing::ramp::currents $table $sizes $point] sum_current]
            set base [dict get [sizing::ramp::currents $table $sizes [sizing::tt]] sum_current]
        }
        default {error "no bias law '$law'; the reference gives ptat and flat"}
    }
    return [expr {$nominal * $value / $base}]
}
