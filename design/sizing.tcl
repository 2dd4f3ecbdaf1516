# Hand sizing of the column from the EKV fit: sizes, predicted operating points, the check against ngspice,
# the full-scale window and the current budget.

set sizing_here [file dirname [file normalize [info script]]]
source [file join $sizing_here sizing laws.tcl]
source [file join $sizing_here sizing check.tcl]
source [file join $sizing_here window.tcl]
foreach block {comparator} {
    if {[file exists [file join $sizing_here sizing $block.tcl]]} {
        source [file join $sizing_here sizing $block.tcl]
    }
}

namespace eval sizing {
    variable blocks {reference ramp comparator}
    variable budget_limit 20e-6
    variable budget_aim 14e-6
    variable sized [file join [file dirname $sizing_here] design sized]
}

proc sizing::size_all {table} {
    variable blocks
    set all [dict create]
    foreach block $blocks {
        if {$block eq "ramp"} {
            dict set all ramp [laws::sizes $table]
        } elseif {$block eq "reference"} {
            dict set all reference [dict get [laws::sizes $table] reference]
        } else {
            dict set all $block [sizing::${block}::size $table]
        }
    }
    # each follower and its bias source carry half the followers' current
    if {[dict exists $all comparator]} {
        set half [expr {[dict get $all comparator currents followers] / 2}]
        dict set all comparator drain_currents [dict create follower $half follower_bias $half]
    }
    return $all
}

proc sizing::budget {all} {
    set rows {}
    set total 0.0
    dict for {block sizes} $all {
        dict for {name current} [dict get $sizes currents] {
            lappend rows [list $block $name $current]
            set total [expr {$total + $current}]
        }
    }
    return [list $rows $total]
}

proc sizing::window_table {rows} {
    set lines [list [format "%-30s %8s %9s %9s %8s %8s %8s" point drift_pct v0_low_mv v0_high_mv top_mv \
        bottom_mv dnl_lsb]]
    foreach row $rows {
        lassign $row name W q d low high
        set top [window::point $W $q $d $low]
        set bottom [window::point $W $q $d $high]
        lappend lines [format "%-30s %8.2f %9.2f %9.2f %8.2f %8.2f %8.3f" $name [expr {100 * $d}] [expr {1e3 * $low}] \
            [expr {1e3 * $high}] [dict get $top top_mv] [dict get $bottom bottom_mv] [dict get $bottom dnl_high]]
    }
    set worst [window::worst $rows]
    dict for {figure value} $worst {
        lappend lines [format "worst %s: %.3f at %s" $figure {*}$value]
    }
    set verdict [window::verdict $worst]
    if {[llength $verdict] == 0} {
        lappend lines "The window closes at every check point."
    } else {
        lappend lines {*}$verdict
    }
    return $lines
}

# One line a device and resistor; a block's drain_currents give the current at tt, 27 C and 1.8 V, and a
# device missing from them (a switch) is written with none.
proc sizing::device_lines {all} {
    set lines {}
    dict for {block sizes} $all {
        dict for {name device} [dict get $sizes devices] {
            set current 0
            if {[dict exists $sizes drain_currents $name]} {set current [dict get $sizes drain_currents $name]}
            dict with device {}
            lappend lines [format "%-28s model %-10s w %-7s l %-4s fingers %-3d current %.4g" ${block}_$name $model \
                $w $l $fingers $current]
        }
    }
    dict for {block sizes} $all {
        if {![dict exists $sizes resistors]} continue
        dict for {name resistor} [dict get $sizes resistors] {
            dict with resistor {}
            lappend lines [format "%-28s model %-18s w %-5s l %-8s units %d" ${block}_$name $model $w $l $units]
        }
    }
    return $lines
}

proc sizing::write_file {path lines} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

proc sizing::main {arguments} {
    variable sized
    variable budget_limit
    variable budget_aim
    variable tolerance
    set command [lindex $arguments 0]
    if {$command ni {size check offset} || ($command eq "check" && [llength $arguments] ni {2 3}) ||
            ($command eq "size" && [llength $arguments] != 1) ||
            ($command eq "offset" && [llength $arguments] != 2)} {
        error "usage: tclsh design/sizing.tcl size | check WORKDIR ?BLOCK? | offset WORKDIR"
    }
    set table [ekv::load]
    if {$command eq "offset"} {
        set work [file normalize [lindex $arguments 1]]
        if {[string first $sizing::root/ $work/] == 0} {error "the work folder $work lies inside the repository"}
        return [comparator::offset_report $table [comparator::size $table] [file join $work comparator_offset]]
    }
    set all [size_all $table]
    if {[llength $arguments] == 3} {
        set block [lindex $arguments 2]
        if {![dict exists $all $block]} {error "no sizing block '$block'; the blocks are [dict keys $all]"}
        set all [dict create $block [dict get $all $block]]
    }
    if {$command eq "check"} {
        set work [file normalize [lindex $arguments 1]]
        if {[string first $sizing::root/ $work/] == 0} {error "the work folder $work lies inside the repository"}
        set worst {}
        foreach block [dict keys $all] {
            lassign [check_block $work $block $table [dict get $all $block]] rows block_worst values
            puts "== $block"
            foreach row $rows {
                lassign $row name quantity predicted simulated disagreement
                puts [format "%-32s %-18s %12.5g %12.5g %7.2f %%" $name $quantity $predicted $simulated \
                    [expr {100 * $disagreement}]]
            }
            if {$worst eq "" || [lindex $block_worst 4] > [lindex $worst 4]} {set worst $block_worst}
            if {$block eq "ramp"} {
                puts "== full-scale window from the simulated ramp current and V_L"
                puts [join [window_table [ramp::simulated_rows $table [dict get $all ramp] $values]] \n]
            }
        }
        lassign $worst name quantity predicted simulated disagreement
        puts [format "worst: %s at %s, predicted %.5g, simulated %.5g, %.2f %% against %.0f %%" $quantity $name \
            $predicted $simulated [expr {100 * $disagreement}] [expr {100 * $tolerance}]]
        return [expr {$disagreement > $tolerance}]
    }
    set generated "# Generated by design/sizing.tcl size from design/ekv_table.txt; do not edit."
    write_file [file join $sized column.sizes] [list $generated "# NAME model MODEL w W l L fingers F current I, and for a resistor NAME model MODEL w W l L units N" \
        {*}[device_lines $all]]
    set report [list $generated ""]
    dict for {block sizes} $all {
        lappend report "== $block" {*}[dict get $sizes notes] ""
    }
    lassign [budget $all] rows total
    lappend report "== current budget at tt, 27 C, 1.8 V"
    foreach row $rows {
        lassign $row block name current
        lappend report [format "%-12s %-16s %8.1f nA" $block $name [expr {$current * 1e9}]]
    }
    lappend report [format "total %.2f uA against %.0f uA, aiming at %.0f uA" [expr {$total * 1e6}] \
        [expr {$budget_limit * 1e6}] [expr {$budget_aim * 1e6}]] ""
    lappend report [format "== full-scale window at W = %.2f mV and q = %.2f %%, resistor temperature coefficient of\
        the kit's ngspice library" [expr {$ramp::code_width * 1e3}] [expr {[ramp::trim_error] * 100}]]
    lappend report {*}[window_table [ramp::window_rows $table [dict get $all ramp]]] ""
    lappend report "== the same with V0 at the band's ends, 19 mV for the top and 24 mV for the bottom"
    lappend report {*}[window_table [ramp::window_rows $table [dict get $all ramp] 1]] ""
    # the same sizes as signoff's combined models would run them, with no resistor coefficient
    set sizing::resistor_law combined
    set sizing::reference::solved [dict create]
    lappend report "== full-scale window, no resistor temperature coefficient (the combined models that signoff runs)"
    lappend report {*}[window_table [ramp::window_rows $table [dict get $all ramp]]] ""
    set sizing::resistor_law library
    set sizing::reference::solved [dict create]
    write_file [file join $sized report.txt] $report
    puts [join $report \n]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    mismatch::run_as_script sizing sizing::main
}
