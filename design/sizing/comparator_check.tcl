# Runs the comparator's check deck at every check point and compares it with the hand prediction.

namespace eval comparator_check {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable tolerance 0.10
    variable kit_files {
        continuous/parameters_fet_PROCESS.spice continuous/parameters_res_RES.spice
        continuous/parameters_cap_CAP.spice continuous/models_global.spice continuous/models_fet.spice
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/PROCESS.spice corners/PROCESS/specialized_cells.spice
        rescap/RESCAP.spice rescap/RESCAP__lin.spice
    }
    variable rescap {nom res_typical__cap_typical high res_high__cap_high low res_low__cap_low}
}
source [file join $comparator_check::root design ekv.tcl]
source [file join $comparator_check::here laws.tcl]
source [file join $comparator_check::here comparator.tcl]

# The kit's combined models as signoff's run header includes them, for one process and one resistor and
# capacitor corner (the same corner for both, as in the check points).
proc comparator_check::models {process res cap} {
    variable kit_files
    variable rescap
    if {$res ne $cap || ![dict exists $rescap $res]} {
        error "the check points take res and cap at the same corner, nom, high or low, not $res and $cap"
    }
    set kit [mismatch::kit_folder]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {lappend lines ".param $name=0"}
    foreach name {corner_factor process_mc_factor mismatch_factor} {lappend lines ".param $name=1"}
    foreach file $kit_files {
        # RESCAP before RES and CAP, which it contains
        set names [list RESCAP [dict get $rescap $res] PROCESS $process RES $res CAP $cap]
        set path [file join $kit [string map $names $file]]
        if {![file readable $path]} {error "cannot read the kit's model file $path"}
        lappend lines ".include $path"
    }
    return $lines
}


proc comparator_check::group_key {point} {
    return [list [dict get $point process] [dict get $point res] [dict get $point cap]]
}

# One deck for the points of one model group, each point opened by a POINT line.
proc comparator_check::group_deck {deck group points} {
    lassign $group process res cap
    set lines [list "* comparator check at $process, res $res, cap $cap" {*}[models $process $res $cap] \
        [dict get $deck netlist] ".control"]
    foreach point $points {
        if {[group_key $point] ne $group} continue
        lappend lines "echo POINT [dict get $point temp] [dict get $point vdd]" \
            "option temp=[dict get $point temp]" "alter vsupply [dict get $point vdd]" \
            {*}[dict get $deck measure]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The CHECK values of one run's log as a dict {temp vdd} -> {quantity value}. ngspice exits 0 after an error
# in a control section, so every error line fails, and so does a CHECK line that does not read.
proc comparator_check::parse {what text} {
    set results [dict create]
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {\merror\M} $line]} {
            error "$what: ngspice reported '[string trim $line]'"
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            POINT {
                if {[llength $fields] != 3} {error "$what: line $number does not read: '$line'"}
                set current [list [expr {round([mismatch::decimal [lindex $fields 1] "$what: line $number"])}] \
                    [format %.2f [mismatch::decimal [lindex $fields 2] "$what: line $number"]]]
                if {[dict exists $results $current]} {error "$what: the point $current appears twice"}
                dict set results $current [dict create]
            }
            CHECK {
                if {[llength $fields] != 3 || $current eq ""} {
                    error "$what: line $number does not read: '$line'"
                }
                lassign $fields - name value
                if {[dict exists $results $current $name]} {
                    error "$what: $name appears twice at the point $current"
                }
                dict set results $current $name [mismatch::decimal $value "$what: line $number, $name"]
            }
        }
    }
    return $results
}

# The simulated values at one check point, out of the parsed logs of every group.
proc comparator_check::point_values {simulated point} {
    set group [group_key $point]
    set key [list [dict get $point temp] [format %.2f [dict get $point vdd]]]
    if {![dict exists $simulated $group]} {error "no run of [join $group]"}
    if {![dict exists $simulated $group $key]} {error "the run of [join $group] printed no point $key"}
    return [dict get $simulated $group $key]
}

# Relative differences of the simulated values from the predicted ones, as a list of
# {difference quantity predicted simulated}. A quantity on one side only fails.
proc comparator_check::differences {what predicted simulated} {
    set rows {}
    foreach name [lsort [dict keys $predicted]] {
        if {![dict exists $simulated $name]} {error "$what: the deck printed no $name"}
        set expected [dict get $predicted $name]
        set value [dict get $simulated $name]
        if {$expected == 0} {error "$what: the prediction of $name is zero"}
        lappend rows [list [expr {abs($value / $expected - 1)}] $name $expected $value]
    }
    foreach name [dict keys $simulated] {
        if {![dict exists $predicted $name]} {error "$what: the deck printed $name, which is not predicted"}
    }
    return $rows
}

# The worst row of all, and every row past the tolerance, each with its point.
proc comparator_check::judge {compared} {
    variable tolerance
    set worst {}
    set misses {}
    foreach {point rows} $compared {
        foreach row $rows {
            set entry [list {*}$row $point]
            if {$worst eq "" || [lindex $row 0] > [lindex $worst 0]} {set worst $entry}
            if {[lindex $row 0] > $tolerance} {lappend misses $entry}
        }
    }
    if {$worst eq ""} {error "nothing was compared"}
    return [list $worst $misses]
}

proc comparator_check::describe {entry} {
    lassign $entry difference name expected value point
    return [format "%-26s predicted %11.4e, simulated %11.4e, %+6.1f %% at %s %s V %s C" $name $expected $value \
        [expr {100 * ($value / $expected - 1)}] [dict get $point process] [dict get $point vdd] [dict get $point temp]]
}

proc comparator_check::run {work table} {
    set sizes [sizing::comparator::size $table]
    set deck [sizing::comparator::deck $sizes]
    set points [sizing::comparator::points]
    set groups {}
    foreach point $points {
        if {[group_key $point] ni $groups} {lappend groups [group_key $point]}
    }
    set simulated [dict create]
    foreach group $groups {
        set name [join $group _]
        set text [mismatch::run_ngspice [file join $work $name] check [group_deck $deck $group $points]]
        dict set simulated $group [parse $name $text]
    }
    set compared {}
    foreach point $points {
        set what "[join [group_key $point]] at [dict get $point temp] C, [dict get $point vdd] V"
        lappend compared $point [differences $what [sizing::comparator::predict $table $sizes $point] \
            [point_values $simulated $point]]
    }
    return [list $sizes $compared]
}

# Threshold of the divided input with the ramp at the middle of the range, at every point of one group.
proc comparator_check::threshold_deck {deck group points} {
    lassign $group process res cap
    set middle $sizing::comparator::input_middle
    set lines [list "* comparator threshold at $process, res $res, cap $cap" {*}[models $process $res $cap] \
        [dict get $deck netlist] ".control" "save v(cmp) v(vdd)"]
    foreach point $points {
        if {[group_key $point] ne $group} continue
        lappend lines "option temp=[dict get $point temp]" "alter vsupply [dict get $point vdd]" \
            "alter vramp $middle" "dc vin [expr {$middle - 0.01}] [expr {$middle + 0.01}] 2e-5" \
            "let above_half = v(cmp) - v(vdd) / 2" "meas dc threshold when above_half=0" \
            "echo THRESHOLD [dict get $point temp] [dict get $point vdd] \$&threshold"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc comparator_check::parse_thresholds {what text} {
    set thresholds [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M} $line]} {error "$what: ngspice reported '[string trim $line]'"}
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "THRESHOLD"} continue
        if {[llength $fields] != 4} {error "$what: cannot read '$line'"}
        lassign $fields - temp vdd value
        dict set thresholds [list [expr {round([mismatch::decimal $temp $what])}] \
            [format %.2f [mismatch::decimal $vdd $what]]] [mismatch::decimal $value "$what: the threshold"]
    }
    return $thresholds
}

# The bench's step on the schematic: the divided input from 10 LSB above its threshold, where CMP is low,
# to 1 LSB below it, with the ramp at the middle of the range and CMP loaded by the flop's estimate.
proc comparator_check::delay_deck {deck point threshold} {
    set lsb $sizing::comparator::lsb
    set high [expr {$threshold + 10 * $lsb}]
    set low [expr {$threshold - $lsb}]
    set netlist [dict get $deck netlist]
    set source "vin in 0 $sizing::comparator::input_low"
    if {[string first $source $netlist] < 0} {error "the check deck has no line '$source'"}
    set netlist [string map [list $source "vin in 0 pwl(0 $high 100n $high 100.1n $low)"] $netlist]
    set lines [list "* comparator delay" {*}[models [dict get $point process] [dict get $point res] \
        [dict get $point cap]] $netlist "cflop cmp 0 $sizing::comparator::output_load" ".control" \
        "option temp=[dict get $point temp]" "alter vsupply [dict get $point vdd]" \
        "alter vramp $sizing::comparator::input_middle" "save v(cmp) v(vdd)" "tran 0.1n 600n" \
        "let above_half = v(cmp) - v(vdd) / 2" "meas tran crossing when above_half=0 rise=1 from=100n" \
        "let delay = crossing - 100.05n" "echo DELAY \$&delay" ".endc" ".end"]
    return [join $lines \n]
}

proc comparator_check::parse_delay {what text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M} $line]} {error "$what: ngspice reported '[string trim $line]'"}
        if {[regexp {^DELAY (\S+)$} $line -> value]} {lappend found [mismatch::decimal $value "$what: the delay"]}
    }
    if {[llength $found] != 1} {error "$what: [llength $found] DELAY lines, not one"}
    return [lindex $found 0]
}

# Hand and simulated delay at every check point, as a list of {point hand simulated}.
proc comparator_check::delays {work table sizes} {
    set deck [sizing::comparator::deck $sizes]
    set points [sizing::comparator::points]
    set groups {}
    foreach point $points {
        if {[group_key $point] ni $groups} {lappend groups [group_key $point]}
    }
    set rows {}
    foreach group $groups {
        set name [join $group _]
        set text [mismatch::run_ngspice [file join $work threshold_$name] threshold \
            [threshold_deck $deck $group $points]]
        set thresholds [parse_thresholds $name $text]
        foreach point $points {
            if {[group_key $point] ne $group} continue
            set key [list [dict get $point temp] [format %.2f [dict get $point vdd]]]
            if {![dict exists $thresholds $key]} {error "$name: no threshold at $key"}
            set folder [file join $work delay_${name}_[join $key _]]
            set text [mismatch::run_ngspice $folder delay [delay_deck $deck $point [dict get $thresholds $key]]]
            set hand [dict get [sizing::comparator::delay $table $sizes $point] total]
            lappend rows [list $point $hand [parse_delay $name $text]]
        }
    }
    return $rows
}

proc comparator_check::main {arguments} {
    variable root
    variable tolerance
    if {[llength $arguments] != 1} {
        error "usage: tclsh design/sizing/comparator_check.tcl WORKDIR, a scratch folder outside the repository"
    }
    set work [file normalize [lindex $arguments 0]]
    if {$work eq $root || [string first $root/ $work/] == 0} {
        error "the work folder $work lies inside the repository, and runs and logs belong in scratch"
    }
    lassign [run $work [ekv::load]] sizes compared
    foreach {point rows} $compared {
        foreach row $rows {puts [describe [list {*}$row $point]]}
    }
    lassign [judge $compared] worst misses
    puts "worst: [describe $worst]"
    puts "[llength $misses] quantities differ by more than [expr {round(100 * $tolerance)}] %"
    foreach row [delays $work [ekv::load] $sizes] {
        lassign $row point hand simulated
        puts [format "delay at %s %s V %s C: hand %.1f ns, schematic %.1f ns" [dict get $point process] \
            [dict get $point vdd] [dict get $point temp] [expr {1e9 * $hand}] [expr {1e9 * $simulated}]]
    }
    return [expr {[llength $misses] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    mismatch::run_as_script comparator_check comparator_check::main
}
