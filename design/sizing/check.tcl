# Runs each sizing block's check deck on the kit's models and compares it with the block's predictions.

source [file join [file dirname [file normalize [info script]]] .. mismatch.tcl]

namespace eval sizing {
    variable tolerance 0.10
    # process, supplies, res and cap corners of the check; every one runs at each temperature, and 1.8 V at every
    # process is where the trim is set
    variable check_processes {
        tt {vdd {1.8} res nom cap nom}
        ss {vdd {1.62 1.8} res high cap high}
        ff {vdd {1.8 1.98} res low cap low}
        sf {vdd {1.62 1.8 1.98} res nom cap nom}
        fs {vdd {1.62 1.8 1.98} res nom cap nom}
    }
    variable temperatures {-40 27 125}
}

proc sizing::points {} {
    variable check_processes
    variable temperatures
    set points {}
    dict for {process setting} $check_processes {
        foreach vdd [dict get $setting vdd] {
            foreach temp $temperatures {
                lappend points [dict create process $process vdd $vdd temp $temp \
                    res [dict get $setting res] cap [dict get $setting cap]]
            }
        }
    }
    return $points
}

proc sizing::point_name {point} {
    dict with point {}
    set name "$process $vdd V $temp C"
    if {$res ne "nom" || $cap ne "nom"} {append name " res $res cap $cap"}
    return $name
}

# res_xhigh_po sheet resistance at a passive corner against nominal, which the check's ideal resistors take. The
# kit's expression is read through the same evaluator as the other hand values.
proc sizing::sheet_scale {kit res} {
    set values {}
    foreach corner [list nom $res] {
        set path [file join $kit continuous parameters_res_$corner.spice]
        set scopes [list [mismatch::kit_parameters $path "the kit's resistor parameters"]]
        lappend values [mismatch::kit_value sw_sky130_fd_pr__res_xhigh_po_rs [mismatch::switches 0] $scopes 0 \
            "$path: the sheet resistance of res_xhigh_po"]
    }
    return [expr {[lindex $values 1] / [lindex $values 0]}]
}

# One deck a process with every supply and temperature of the check in its control section.
proc sizing::check_deck {kit process block deck} {
    variable check_processes
    variable temperatures
    set setting [dict get $check_processes $process]
    set lines [list "* sizing check of $block at $process"]
    lappend lines {*}[mismatch::run_header $kit $process [dict get $setting res] [dict get $setting cap]]
    lappend lines ".param sheet_scale=[sheet_scale $kit [dict get $setting res]]"
    lappend lines [dict get $deck netlist] ".control"
    foreach vdd [dict get $setting vdd] {
        foreach temp $temperatures {
            lappend lines "option temp=$temp" "alter vsupply $vdd"
            foreach line [dict get $deck measure] {
                lappend lines [string map [list "echo CHECK " "echo CHECK $temp $vdd "] $line]
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The CHECK lines of one process's log as {temp vdd quantity} -> value; every expected line once.
proc sizing::parse {process text quantities} {
    variable check_processes
    variable temperatures
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M} $line]} {error "$process: ngspice reported '[string trim $line]'"}
        if {![string match "CHECK *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {error "$process: cannot read the line '$line'"}
        lassign $fields - temp vdd quantity value
        set value [mismatch::decimal $value "$process: the line '$line'"]
        set key [list [expr {round([mismatch::decimal $temp "$process: the line '$line'"])}] \
            [format %g [mismatch::decimal $vdd "$process: the line '$line'"]] $quantity]
        if {[dict exists $values $key]} {error "$process: $key appears twice"}
        dict set values $key $value
    }
    set expected [dict create]
    foreach vdd [dict get $check_processes $process vdd] {
        foreach temp $temperatures {
            foreach quantity $quantities {
                set key [list $temp [format %g $vdd] $quantity]
                if {![dict exists $values $key]} {error "$process: no value for $quantity at $vdd V, $temp C"}
                dict set expected $key 1
            }
        }
    }
    dict for {key value} $values {
        if {![dict exists $expected $key]} {error "$process: $key was not asked for"}
    }
    return $values
}

# Relative disagreement of one simulated value with its prediction.
proc sizing::disagreement {predicted simulated} {
    if {$predicted == 0} {error "a prediction of zero cannot be compared within a tolerance"}
    return [expr {abs($simulated / $predicted - 1)}]
}

# Rows {point quantity predicted simulated disagreement} and the worst row; every prediction needs a value.
proc sizing::compare {predictions simulated} {
    set rows {}
    set worst {}
    foreach {point predicted} $predictions {
        dict with point {}
        dict for {quantity value} $predicted {
            set key [list $temp [format %g $vdd] $quantity]
            if {![dict exists $simulated $process $key]} {
                error "no simulated $quantity at [point_name $point]"
            }
            set measured [dict get $simulated $process $key]
            set row [list [point_name $point] $quantity $value $measured [disagreement $value $measured]]
            lappend rows $row
            if {$worst eq "" || [lindex $row 4] > [lindex $worst 4]} {set worst $row}
        }
    }
    if {$worst eq ""} {error "no prediction to compare"}
    return [list $rows $worst]
}

# Runs BLOCK's deck at every check point and returns {rows worst simulated}.
proc sizing::check_block {work block table sizes} {
    variable check_processes
    set kit [mismatch::kit_folder]
    set deck [sizing::${block}::deck $sizes]
    set simulated [dict create]
    set predictions {}
    foreach process [dict keys $check_processes] {
        set text [mismatch::run_ngspice [file join $work $block $process] check [check_deck $kit $process $block $deck]]
        set quantities {}
        foreach point [points] {
            if {[dict get $point process] ne $process} continue
            set predicted [sizing::${block}::predict $table $sizes $point]
            lappend predictions $point $predicted
            if {$quantities eq ""} {set quantities [dict keys $predicted]}
            if {[lsort [dict keys $predicted]] ne [lsort $quantities]} {
                error "$block predicts different quantities at [point_name $point]"
            }
        }
        dict set simulated $process [parse $process $text $quantities]
    }
    return [list {*}[compare $predictions $simulated] $simulated]
}
