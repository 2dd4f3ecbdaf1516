# Tests of the tail headroom run's log reading, least-voltage picking and deck.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crossings]
source [file join $root design crossings run.tcl]

# ngspice runs go to a fresh folder outside the repository, removed when every case passes.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossings-test-[pid]]
file delete -force $scratch
configure -tmpdir $scratch
set runs [file join [temporaryDirectory] runs]
file mkdir $runs

proc read_case {name} {
    set f [open [file join $::cases $name]]
    set text [read $f]
    close $f
    return $text
}

# Reading the log

test crossings-parse-ok {a well-formed log gives every point with its values} -body {
    set results [crossings::parse tt [read_case ok.out]]
    set expected {}
    foreach group {main deep} {
        foreach temperature {-40 27 125} {
            foreach supply {1.62 1.98} {
                foreach input {0.016 0.040 0.060} {
                    lappend expected [list $group $temperature $supply $input]
                }
            }
        }
    }
    list [expr {[lsort [dict keys $results]] eq [lsort $expected]}] \
        [dict get $results {main -40 1.62 0.040}] \
        [dict get $results {main 27 1.62 0.016}] \
        [dict get $results {deep 125 1.98 0.060}]
} -result {1 {1.14389 0.44079 0.991153} {1.00478 0.367987 0.982859} {0.841447 0.227711 0.964062}}

test crossings-parse-garbled {two RESULT lines run together fail} -body {
    crossings::parse tt [read_case garbled.out]
} -returnCodes error -result "tt: cannot read the line 'RESULT deep -40 1.62 0.016 1.04329 0.315165\
    0.9711RESULT main -40 1.62 0.04 1.14389 0.44079 0.991153'"

test crossings-parse-field-missing {a RESULT line without its ratio fails} -body {
    crossings::parse tt [read_case field_missing.out]
} -returnCodes error -result "tt: cannot read the line 'RESULT main 27 1.62 0.016 1.00478 0.367987'"

test crossings-parse-not-a-number {a garbled number fails} -body {
    crossings::parse tt [read_case not_a_number.out]
} -returnCodes error -result "tt: cannot read the line 'RESULT main 27 1.62 0.016 1.00478 0.36.7987 0.982859'"

test crossings-parse-extra-point {a point the study did not ask for fails} -body {
    crossings::parse tt [read_case extra_point.out]
} -returnCodes error -result "tt: the point main 85 1.62 0.016 was not asked for"

test crossings-parse-fractional-temperature {a temperature that is no whole number fails} -body {
    crossings::parse tt [read_case fractional_temperature.out]
} -returnCodes error -result "tt: cannot read the line 'RESULT main 27.5 1.62 0.016 1.00478 0.367987 0.982859'"

test crossings-parse-nan {a NaN tail voltage away from the lowest input fails} -body {
    crossings::parse tt [read_case nan.out]
} -returnCodes error -result "tt: cannot read the line 'RESULT main 125 1.62 0.06 0.887826 nan 0.980493'"

test crossings-parse-twice {a point given twice fails} -body {
    crossings::parse tt [read_case twice.out]
} -returnCodes error -result "tt: the point deep 125 1.98 0.060 appears twice"

test crossings-parse-missing {a log without its last point fails} -body {
    crossings::parse tt [read_case missing_point.out]
} -returnCodes error -result "tt: the point deep 125 1.98 0.060 is missing"

test crossings-parse-error-line {an ngspice error line fails although every point is there} -body {
    crossings::parse tt [read_case error_line.out]
} -returnCodes error -result "tt: ngspice reported 'Error: no such vector i(vsense)'"

test crossings-parse-empty {an empty log fails} -body {
    crossings::parse tt ""
} -returnCodes error -result "tt: the point main -40 1.62 0.016 is missing"

# Least-voltage picking

# Every point of every process at TAIL V with a ratio of 0.99, the deep set 0.1 V lower, then the main set's
# points in CHANGES ({process temperature supply input} tail ratio).
proc grid {tail changes} {
    set all [dict create]
    foreach process {tt ss ff sf fs} {
        foreach group {main deep} {
            set value [expr {$group eq "main" ? $tail : $tail - 0.1}]
            foreach temperature {-40 27 125} {
                foreach supply {1.62 1.98} {
                    foreach input {0.016 0.040 0.060} {
                        dict set all $process [list $group $temperature $supply $input] [list 1.0 $value 0.99]
                    }
                }
            }
        }
    }
    foreach {point tail ratio} $changes {
        lassign $point process temperature supply input
        dict set all $process [list main $temperature $supply $input] [list 1.0 $tail $ratio]
    }
    return $all
}

test crossings-least-lower-first {the lower of two low points comes first in the search} -body {
    lassign [crossings::least [grid 0.3 {{tt -40 1.62 0.016} 0.1 0.91 {fs 125 1.98 0.060} 0.2 0.92}] main] rows worst
    list [lindex $rows 0] [lindex $rows end] $worst
} -result {{tt 1.62 0.1 -40 0.91} {fs 1.98 0.2 125 0.92} {0.1 tt 1.62 -40}}

test crossings-least-lower-last {the lower of two low points comes last in the search} -body {
    lassign [crossings::least [grid 0.3 {{tt -40 1.62 0.016} 0.2 0.92 {fs 125 1.98 0.060} 0.1 0.91}] main] rows worst
    list [lindex $rows 0] [lindex $rows end] $worst
} -result {{tt 1.62 0.2 -40 0.92} {fs 1.98 0.1 125 0.91} {0.1 fs 1.98 125}}

test crossings-least-within-lower-first {within one process and supply the lower point at -40 C comes first} -body {
    lassign [crossings::least [grid 0.3 {{sf -40 1.98 0.016} 0.1 0.91 {sf 125 1.98 0.060} 0.2 0.92}] main] rows worst
    list [lindex $rows 7] $worst
} -result {{sf 1.98 0.1 -40 0.91} {0.1 sf 1.98 -40}}

test crossings-least-within-lower-last {within one process and supply the lower point at 125 C comes last} -body {
    lassign [crossings::least [grid 0.3 {{sf -40 1.98 0.016} 0.2 0.92 {sf 125 1.98 0.060} 0.1 0.91}] main] rows worst
    list [lindex $rows 7] $worst
} -result {{sf 1.98 0.1 125 0.91} {0.1 sf 1.98 125}}

test crossings-least-rows {one row for each process and supply, in table order} -body {
    lassign [crossings::least [grid 0.3 {}] deep] rows worst
    lmap row $rows {lrange $row 0 1}
} -result {{tt 1.62} {tt 1.98} {ss 1.62} {ss 1.98} {ff 1.62} {ff 1.98} {sf 1.62} {sf 1.98} {fs 1.62} {fs 1.98}}

# Arguments

test crossings-usage {a run without a work folder fails} -body {
    crossings::main {}
} -returnCodes error -result "usage: tclsh design/crossings/run.tcl WORKDIR, a scratch folder outside the repository"

test crossings-inside-repository {a work folder inside the repository fails} -body {
    crossings::main [list [file join $root build crossings]]
} -returnCodes error -result "the work folder [file join $root build crossings] lies inside the repository,\
    and runs and logs belong in scratch"

test crossings-no-pdk-root {a run without PDK_ROOT fails} -setup {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    crossings::main [list [file join $scratch unused]]
} -cleanup {
    array set env $saved
} -returnCodes error -result "PDK_ROOT is not set"

# Deck against a separate calculation

proc kit_folder {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's models cannot be read"
    }
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on the path"}
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# The tt section of the kit's combined library written out. ngspice loads it in under a second this way, and in
# about 9 s through .lib.
proc tt_models {kit} {
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" ".param process_mc_factor=1"
        ".param mismatch_factor=1"
    }
    foreach name {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice
        continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice
        continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice
        corners/tt.spice corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
        rescap/res_typical__cap_typical__lin.spice
    } {
        set path [file join $kit $name]
        if {![file readable $path]} {error "cannot read the kit's model file $path"}
        lappend lines ".include \"$path\""
    }
    return [join $lines \n]
}

test crossings-run-nokit {a corner file naming a missing kit fails} -body {
    set kit [kit_folder]
    set nokit [file join $cases nokit models_fet.spice]
    crossings::run_process [file join $runs nokit] tt ".include \"$nokit\"" [file join $kit spinit]
} -returnCodes error -match glob -result "ngspice failed for tt (see *nokit/ngspice.log): *"

# The follower alone, then the pair alone with its gate set to the follower's output and an ideal 2 uA sink below.
# The deck's mirrored tail carries about 2 % less, which leaves its tail about 1 mV above this calculation.
set hand_deck {* Follower and pair apart at tt, 27 C, 1.62 V and 16 mV
.include corner.spice
.temp 27
vdd vdd 0 1.62
vin in 0 0.016
ifollow vdd out 0.5u
xfollow 0 in out vdd sky130_fd_pr__pfet_01v8 w=100 l=1
vgate gate 0 1
vdrain drain 0 1.42
xpaira drain gate source 0 sky130_fd_pr__nfet_01v8 w=8 l=2
xpairb drain gate source 0 sky130_fd_pr__nfet_01v8 w=8 l=2
itail source 0 2u
.control
op
let follower = v(out)
alter vgate dc = follower
op
let vgs = v(gate) - v(source)
echo HAND $&v(out) $&v(gate) $&vgs
.endc
.end}

test crossings-deck-hand {the deck's tail at tt, 27 C, 1.62 V and 16 mV is the follower output less the pair's VGS} -body {
    set kit [kit_folder]
    set models [tt_models $kit]
    set text [crossings::run_process [file join $runs deck] tt $models [file join $kit spinit]]
    lassign [dict get [crossings::parse tt $text] {main 27 1.62 0.016}] out tail ratio

    # separate operating points
    set folder [file join $runs hand]
    file mkdir $folder
    file copy -force [file join $kit spinit] [file join $folder .spiceinit]
    set f [open [file join $folder .spiceinit] a]
    puts $f "set num_threads=1"
    close $f
    foreach {name text} [list corner.spice $models hand.spice $hand_deck] {
        set f [open [file join $folder $name] w]
        puts $f $text
        close $f
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b hand.spice 2>@1} output]
    cd $here
    if {$status || [regexp {(?i)\merror\M} $output]
            || ![regexp -line {^HAND (\S+) (\S+) (\S+)$} $output -> follower gate vgs]} {
        error "the separate ngspice run failed in $folder:\n$output"
    }
    if {abs($gate - $follower) > 1e-6 || abs($tail - ($follower - $vgs)) > 0.002} {
        return "deck tail $tail V, follower $follower V (pair gate $gate V) less pair VGS $vgs V"
    }
    return agrees
} -result agrees

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed == 0} {
    file delete -force $scratch
} else {
    puts "crossings.test: the runs are kept in $scratch"
}
