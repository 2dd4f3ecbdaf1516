# Bias current laws of the reference, ideal forms until the reference block is sized.

namespace eval sizing::laws {
    variable room 27.0
    # res_xhigh_po in the kit's ngspice library, tc1 and tc2 of its body about 27 C
    variable tc1 -1.47e-3
    variable tc2 2.7e-6
    # the resistor's process corners
    variable corners {nom 1.0 high 1.15 low 0.85}
}

# Resistance at TEMP against its value at 27 C.
proc sizing::laws::resistance_ratio {temp} {
    variable room
    variable tc1
    variable tc2
    set step [expr {$temp - $room}]
    return [expr {1.0 + $tc1 * $step + $tc2 * $step * $step}]
}

# The bias current at POINT for a current NOMINAL at tt, 27 C and 1.8 V. A ptat current is UT ln(K) / R,
# and a flat one is the compensated sum, which only the resistor's process corner moves.
proc sizing::laws::current {law nominal point} {
    variable room
    variable corners
    set res [dict get $point res]
    if {![dict exists $corners $res]} {
        error "the resistor corner is one of [dict keys $corners], not '$res'"
    }
    set corner [dict get $corners $res]
    switch -- $law {
        ptat {
            set temp [dict get $point temp]
            set kelvin [expr {($temp + 273.15) / ($room + 273.15)}]
            return [expr {$nominal * $kelvin / ([resistance_ratio $temp] * $corner)}]
        }
        flat {
            return [expr {$nominal / $corner}]
        }
        default {
            error "the bias law is ptat or flat, not '$law'"
        }
    }
}
