# Tests of the crossing runs' log reading, least picking, sizes reading and decks.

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

# Follower gain: reading the log

set follower_sf {sf {-40 125} {1.62 1.98} nom nom}

test crossings-follower-parse-ok {a well-formed log gives every point with its values} -body {
    set results [crossings::parse_follower $follower_sf [read_case follower_ok.out]]
    list [lsort [dict keys $results]] [dict get $results {-40 1.62}] [dict get $results {125 1.98}]
} -result {{{-40 1.62} {-40 1.98} {125 1.62} {125 1.98}} {0.809387 0.809387 0.292 1.35031}\
    {0.824741 0.824741 0.292 1.11916}}

test crossings-follower-parse-garbled {a RESULT line run into the next line fails} -body {
    crossings::parse_follower $follower_sf [read_case follower_garbled.out]
} -returnCodes error -result "sf: cannot read the line 'RESULT -40 1.62 0.809387 0.809387 0.292 1.35031Doing\
    analysis at TEMP = -40.000000 and TNOM = 27.000000'"

test crossings-follower-parse-not-a-number {a garbled least gain fails} -body {
    crossings::parse_follower $follower_sf [read_case follower_not_a_number.out]
} -returnCodes error -result "sf: cannot read the line 'RESULT 125 1.62 0.811902 0.81.1902 0.292 1.05585'"

test crossings-follower-parse-missing {a log without its last point fails} -body {
    crossings::parse_follower $follower_sf [read_case follower_missing_point.out]
} -returnCodes error -result "sf: the point 125 1.98 is missing"

test crossings-follower-parse-extra {a point at 27 C, which the process does not run, fails} -body {
    crossings::parse_follower $follower_sf [read_case follower_extra_point.out]
} -returnCodes error -result "sf: the point 27 1.62 was not asked for"

test crossings-follower-parse-reference-point {the ss log holds only -40 C at 1.62 V} -body {
    crossings::parse_follower {ss {-40} {1.62} high high} [read_case follower_ok.out]
} -returnCodes error -result "ss: the point -40 1.98 was not asked for"

test crossings-follower-parse-twice {a point given twice fails} -body {
    crossings::parse_follower $follower_sf [read_case follower_twice.out]
} -returnCodes error -result "sf: the point 125 1.98 appears twice"

test crossings-follower-parse-error-line {an ngspice error line fails although every point is there} -body {
    crossings::parse_follower $follower_sf [read_case follower_error_line.out]
} -returnCodes error -result "sf: ngspice reported 'Error: no such vector gain'"

test crossings-follower-parse-outside-sweep {a least gain at 0 V, off the sweep, fails} -body {
    crossings::parse_follower $follower_sf [read_case follower_outside_sweep.out]
} -returnCodes error -result "sf: the least gain 0.830094 at 0 V does not lie on the sweep from 0.028 to 0.292 V\
    below the gain 0.830094 at the top"

test crossings-follower-parse-least-above-top {a least gain above the gain at the top fails} -body {
    crossings::parse_follower {sf {-40} {1.62} nom nom} "RESULT -40 1.62 0.809 0.810 0.292 1.35"
} -returnCodes error -result "sf: the least gain 0.810 at 0.292 V does not lie on the sweep from 0.028 to 0.292 V\
    below the gain 0.809 at the top"

test crossings-follower-parse-empty {an empty log fails} -body {
    crossings::parse_follower $follower_sf ""
} -returnCodes error -result "sf: the point -40 1.62 is missing"

# Follower gain: the least picked

# Every point at a gain of 0.8 at the top and least, then the points in CHANGES ({process temperature supply}
# least where).
proc gains {changes} {
    set all [dict create]
    foreach point $crossings::follower_points {
        lassign $point process temperatures supplies
        foreach temperature $temperatures {
            foreach supply $supplies {
                dict set all $process [list $temperature $supply] {0.8 0.8 0.292 1.2}
            }
        }
    }
    foreach {point least where} $changes {
        lassign $point process temperature supply
        dict set all $process [list $temperature $supply] [list 0.8 $least $where 1.2]
    }
    return $all
}

test crossings-follower-least-first {the lower of two low gains comes first in the table} -body {
    lassign [crossings::least_gain [gains {{sf -40 1.62} 0.45 0.291 {ss -40 1.62} 0.55 0.292}]] rows worst
    list [lindex $rows 0] [lindex $rows end] $worst
} -result {{sf 1.62 -40 0.8 0.45 0.291 1.2} {ss 1.62 -40 0.8 0.55 0.292 1.2} {0.45 sf 1.62 -40 0.291}}

test crossings-follower-least-last {the lower of two low gains comes last in the table} -body {
    lassign [crossings::least_gain [gains {{sf -40 1.62} 0.55 0.292 {ss -40 1.62} 0.45 0.291}]] rows worst
    list [lindex $rows 0] [lindex $rows end] $worst
} -result {{sf 1.62 -40 0.8 0.55 0.292 1.2} {ss 1.62 -40 0.8 0.45 0.291 1.2} {0.45 ss 1.62 -40 0.291}}

test crossings-follower-least-rows {one row for each point, in table order} -body {
    lassign [crossings::least_gain [gains {}]] rows worst
    lmap row $rows {lrange $row 0 2}
} -result {{sf 1.62 -40} {sf 1.62 125} {sf 1.98 -40} {sf 1.98 125} {fs 1.62 -40} {fs 1.62 125} {fs 1.98 -40}\
    {fs 1.98 125} {ss 1.62 -40}}

test crossings-follower-least-missing {a table without the ss point fails} -body {
    set all [gains {}]
    dict unset all ss
    crossings::least_gain $all
} -returnCodes error -result {key "ss" not known in dictionary}

# Follower gain: the sizes file

test crossings-sizes-provisional {the provisional sizes give the follower's parameters} -body {
    set path [file join $cases column.sizes]
    crossings::follower_sizes [crossings::read_sizes $path] $path
} -result {.param follower_w=50.0 follower_l=0.5 follower_fingers=10 bias_w=4.0 bias_l=4.0 bias_fingers=1\
    bias_current=5e-7}

test crossings-sizes-resistor {a resistor line of the sizes file is passed over} -body {
    set path [file join $cases sizes_resistor.sizes]
    crossings::follower_sizes [crossings::read_sizes $path] $path
} -result {.param follower_w=50.0 follower_l=0.5 follower_fingers=10 bias_w=4.0 bias_l=4.0 bias_fingers=1\
    bias_current=5e-7}

test crossings-sizes-no-follower {a sizes file without the follower line fails} -body {
    set path [file join $cases sizes_no_follower.sizes]
    crossings::follower_sizes [crossings::read_sizes $path] $path
} -returnCodes error -result "[file join $cases sizes_no_follower.sizes]: no device comparator_follower"

test crossings-sizes-garbled {a garbled follower width fails} -body {
    crossings::read_sizes [file join $cases sizes_garbled.sizes]
} -returnCodes error -result "[file join $cases sizes_garbled.sizes]: line 2, the w of comparator_follower: '5O' is not a number"

test crossings-sizes-field-missing {a bias line without its current fails} -body {
    crossings::read_sizes [file join $cases sizes_field_missing.sizes]
} -returnCodes error -result "[file join $cases sizes_field_missing.sizes]: line 3 is not 'NAME model MODEL w W l L\
    fingers F current I': 'comparator_follower_bias model pfet_01v8 w 4 l 4 fingers 1'"

test crossings-sizes-narrow-finger {follower fingers of 0.41 um fail} -body {
    set path [file join $cases sizes_narrow_finger.sizes]
    crossings::follower_sizes [crossings::read_sizes $path] $path
} -returnCodes error -result "[file join $cases sizes_narrow_finger.sizes]: comparator_follower has fingers of 4.1/10.0 by 0.5 um"

test crossings-sizes-nfet {an nFET bias fails} -body {
    set path [file join $cases sizes_nfet.sizes]
    crossings::follower_sizes [crossings::read_sizes $path] $path
} -returnCodes error -result "[file join $cases sizes_nfet.sizes]: comparator_follower_bias is nfet_01v8, and the follower\
    study runs pfet_01v8"

# Arguments

set usage "usage: tclsh design/crossings/run.tcl ?--sizes PATH? ?--only tail_headroom|follower_gain? WORKDIR,\
    with WORKDIR a scratch folder outside the repository"

test crossings-usage {a run without a work folder fails} -body {
    crossings::main {}
} -returnCodes error -result $usage

test crossings-usage-study {a study that does not exist fails} -body {
    crossings::main [list --only follower [file join $scratch unused]]
} -returnCodes error -result $usage

test crossings-usage-option {an option without its work folder fails} -body {
    crossings::main [list --sizes [file join $cases column.sizes]]
} -returnCodes error -result $usage

test crossings-arguments {the sizes file and one study are taken from the options} -body {
    lassign [crossings::arguments [list --sizes [file join $cases column.sizes] --only follower_gain \
        [file join $scratch work]]] work sizes studies
    list [expr {$work eq [file join $scratch work]}] [expr {$sizes eq [file join $cases column.sizes]}] $studies
} -result {1 1 follower_gain}

test crossings-sizes-absent {a follower run without the sizes file fails before any run} -body {
    crossings::main [list --sizes [file join $cases absent.sizes] --only follower_gain [file join $scratch unused]]
} -returnCodes error -result "cannot read the sizes file '[file join $cases absent.sizes]'"

test crossings-inside-repository {a work folder inside the repository fails} -body {
    crossings::main [list [file join $root build crossings]]
} -returnCodes error -result "the work folder [file join $root build crossings] lies inside the repository,\
    and runs and logs belong in scratch"

test crossings-no-pdk-root {a run without PDK_ROOT fails} -setup {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    crossings::main [list --sizes [file join $cases column.sizes] [file join $scratch unused]]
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
    set models [crossings::models $kit tt nom nom]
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

# The follower's gain at the top from its small-signal parameters at one operating point, gm / (gm + gds + gmbs +
# gds of the bias source), against the deck's derivative of the DC sweep at sf, -40 C, 1.62 V and 292 mV.
set follower_hand {* Follower gain from the operating point at sf, -40 C, 1.62 V and 292 mV
.include corner.spice
.include sizes.spice
vsupply vdd 0 1.62
vin in 0 0.292
xfollower 0 in out vdd sky130_fd_pr__pfet_01v8 w={follower_w} l={follower_l} nf={follower_fingers}
xbias out gate vdd vdd sky130_fd_pr__pfet_01v8 w={bias_w} l={bias_l} nf={bias_fingers}
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w={bias_w} l={bias_l} nf={bias_fingers}
ireference gate 0 {bias_current}
.control
option temp=-40
op
let gm = @m.xfollower.msky130_fd_pr__pfet_01v8[gm]
let gds = @m.xfollower.msky130_fd_pr__pfet_01v8[gds]
let gmbs = @m.xfollower.msky130_fd_pr__pfet_01v8[gmbs]
let bias = @m.xbias.msky130_fd_pr__pfet_01v8[gds]
let gain = gm / (gm + gds + gmbs + bias)
echo HAND $&gain $&v(out)
.endc
.end}

test crossings-follower-deck-hand {the deck's gain at the top agrees with the small-signal gain within 0.5 %} -body {
    set kit [kit_folder]
    set path [file join $cases column.sizes]
    set parameters [crossings::follower_sizes [crossings::read_sizes $path] $path]
    set point {sf {-40} {1.62} nom nom}
    set folder [file join $runs follower]
    lassign [dict get [crossings::parse_follower $point [crossings::run_follower $folder $kit $point $parameters]] \
        {-40 1.62}] top least where out
    set output [mismatch::run_ngspice $folder hand $follower_hand]
    if {![regexp -line {^HAND (\S+) (\S+)$} $output -> gain hand_out]} {
        error "the separate ngspice run in $folder printed no HAND line:\n$output"
    }
    if {abs($top / $gain - 1) > 0.005 || abs($out - $hand_out) > 1e-4} {
        return "deck gain $top at $out V, small-signal gain $gain at $hand_out V"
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
