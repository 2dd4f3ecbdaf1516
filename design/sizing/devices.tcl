# Device and resistor equations shared by the sizing blocks.

namespace eval sizing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    # resistor units of the column: the divider's 80 kOhm unit and a narrow one for the megohm branch
    variable resistor_units {
        wide {model res_xhigh_po_1p41 w 1.41}
        narrow {model res_xhigh_po_0p35 w 0.35}
    }
    # library: the kit's ngspice-library coefficients, which the design takes; combined: none, as signoff runs
    variable resistor_law library
}
source [file join $sizing::root design ekv.tcl]
source [file join $sizing::root design divider.tcl]

# The fitted point of a device at a check point.
proc sizing::fet {table device point} {
    return [ekv::point $table [dict get $device model] [dict get $device l] [dict get $point process] \
        [dict get $point temp]]
}

# Gate voltage from the bulk of a diode-connected device, whose drain sits at its gate.
proc sizing::diode {table device point id {vs 0}} {
    set fitted [fet $table $device $point]
    set vg [expr {$vs + 0.5}]
    for {set k 0} {$k < 50} {incr k} {
        set next [ekv::gate $fitted [dict get $device w] [dict get $device l] $id $vs $vg]
        if {abs($next - $vg) < 1e-7} {return $next}
        set vg $next
    }
    error "the diode [dict get $device model] w=[dict get $device w] l=[dict get $device l] did not settle"
}

proc sizing::gate {table device point id vs vd} {
    return [ekv::gate [fet $table $device $point] [dict get $device w] [dict get $device l] $id $vs $vd]
}

proc sizing::current {table device point vg vs vd} {
    return [ekv::current [fet $table $device $point] [dict get $device w] [dict get $device l] $vg $vs $vd]
}

# Source voltage (from the bulk) at which DEVICE carries ID with its gate at VG and drain at VD, as in a cascode
# or a follower; the current falls as the source rises.
proc sizing::source {table device point id vg vd} {
    set low 0.0
    set high $vd
    for {set k 0} {$k < 36} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[current $table $device $point $vg $middle $vd] > $id} {set low $middle} else {set high $middle}
    }
    return [expr {($low + $high) / 2}]
}

# The kit's res_xhigh_po temperature coefficients from its ngspice library model, which the combined models
# lose (design review row 16).
proc sizing::resistor_tc {} {
    variable coefficients_read
    if {[info exists coefficients_read]} {return $coefficients_read}
    set path [file join [mismatch::kit_folder] .. .. libs.ref sky130_fd_pr spice \
        sky130_fd_pr__res_xhigh_po__base.model.spice]
    set text [mismatch::read_text [file normalize $path] "the kit's ngspice-library res_xhigh_po model"]
    foreach name {tc1 tc2} {
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            error "$path: no $name for the body resistor"
        }
        dict set coefficients $name [mismatch::decimal $value "$path: $name"]
    }
    set coefficients_read $coefficients
    return $coefficients
}

# Resistance of N series units of length l at 27 C and nominal sheet, from the combined model's equations.
proc sizing::resistance {kind l units} {
    variable resistor_units
    set unit [dict get $resistor_units $kind]
    set terms [divider::unit_terms [mismatch::kit_folder] tt [dict get $unit w] $l]
    return [expr {$units * ([dict get $terms rbody0] + [dict get $terms heads] * [dict get $terms rhead])}]
}

# Unit length that gives a resistance of TARGET with N series units; the model is linear in l.
proc sizing::unit_length {kind target units} {
    set low [resistance $kind 10 $units]
    set high [resistance $kind 110 $units]
    set l [expr {10 + 100 * ($target - $low) / ($high - $low)}]
    set l [expr {round($l * 1000) / 1000.0}]
    if {$l < 0.51 || $l > 500} {error "a $kind unit of [expr {$target / $units}] Ohm would be $l um long"}
    return $l
}

# Resistance at a point: the sheet corner of the combined models and the library's temperature law.
proc sizing::at_point {ohms point} {
    variable sheet_scales
    variable resistor_law
    set res [dict get $point res]
    if {![info exists sheet_scales] || ![dict exists $sheet_scales $res]} {
        dict set sheet_scales $res [sheet_scale [mismatch::kit_folder] $res]
    }
    set tc [expr {$resistor_law eq "library" ? [resistor_tc] : {tc1 0 tc2 0}}]
    set dt [expr {[dict get $point temp] - 27.0}]
    return [expr {$ohms * [dict get $sheet_scales $res] * (1 + [dict get $tc tc1] * $dt + [dict get $tc tc2] * $dt * $dt)}]
}

# The ideal resistor of a check deck: nominal value, the harness's sheet corner, the library's coefficients.
proc sizing::deck_resistor {name a b ohms} {
    set tc [resistor_tc]
    return [format "r%s %s %s {%.6g*sheet_scale} tc1=%s tc2=%s" $name $a $b $ohms [dict get $tc tc1] [dict get $tc tc2]]
}

proc sizing::deck_fet {name d g s b device} {
    set model sky130_fd_pr__[dict get $device model]
    return [format "x%s %s %s %s %s %s w=%s l=%s nf=%d" $name $d $g $s $b $model [dict get $device w] \
        [dict get $device l] [dict get $device fingers]]
}

proc sizing::tt {} {
    return [dict create process tt vdd 1.8 temp 27 res nom cap nom]
}

# A block of control lines written as one indented text.
proc sizing::lines {text} {
    return [lmap line [split [string trim $text] \n] {string trim $line}]
}
