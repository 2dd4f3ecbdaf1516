# Bias currents that the reference hands to the other blocks, as laws over the check points.

source [file join [file dirname [file normalize [info script]]] ramp.tcl]

namespace eval sizing::laws {
    variable table ""
    variable sizes ""
    variable values [dict create]
}

# The ramp's sizes, which hold the reference's, sized once from the committed table.
proc sizing::laws::sizes {{given ""}} {
    variable table
    variable sizes
    if {$given ne "" && $given ne $table} {
        set table $given
        set sizes ""
    }
    if {$table eq ""} {set table [ekv::load]}
    if {$sizes eq ""} {set sizes [sizing::ramp::size $table]}
    return $sizes
}

# Law ptat is the beta multiplier's current, law flat the compensated sum that feeds the ramp; each scaled to
# NOMINAL at tt, 27 C, 1.8 V.
proc sizing::laws::current {law nominal point} {
    variable table
    variable values
    set sizes [sizes]
    set key [list $law $point]
    if {[dict exists $values $key]} {return [expr {$nominal * [dict get $values $key]}]}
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
    dict set values $key [expr {$value / $base}]
    return [expr {$nominal * $value / $base}]
}

# res_xhigh_po at TEMP against 27 C, with the kit's ngspice-library coefficients.
proc sizing::laws::resistance_ratio {temp} {
    set point [dict replace [sizing::tt] temp $temp]
    return [expr {[sizing::at_point 1.0 $point] / [sizing::at_point 1.0 [sizing::tt]]}]
}
