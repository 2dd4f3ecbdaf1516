# Tests of the comparator's hand sizing and its check deck.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design sizing.tcl]

# ngspice runs go to a fresh folder outside the repository.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] comparator-sizing-test-[pid]]
file delete -force $scratch
configure -tmpdir $scratch

set table [ekv::load]
set sizes [sizing::comparator::size $table]
set room {process tt vdd 1.8 temp 27 res nom cap nom}
set cold {process ss vdd 1.62 temp -40 res high cap high}

# Picking the least and the greatest over the points

test comparator-least-first {the least is picked when it comes first} -body {
    sizing::comparator::extreme least {{0.51 ss} {0.62 sf} {0.70 fs}}
} -result {0.51 ss}

test comparator-least-last {the least is picked when it comes last} -body {
    sizing::comparator::extreme least {{0.70 fs} {0.62 sf} {0.51 ss}}
} -result {0.51 ss}

test comparator-greatest-first {the greatest is picked when it comes first} -body {
    sizing::comparator::extreme greatest {{7.7e-8 ss} {5.3e-8 tt} {6.7e-8 sf}}
} -result {7.7e-8 ss}

test comparator-greatest-last {the greatest is picked when it comes last} -body {
    sizing::comparator::extreme greatest {{6.7e-8 sf} {5.3e-8 tt} {7.7e-8 ss}}
} -result {7.7e-8 ss}

test comparator-extreme-empty {picking from no rows fails} -body {
    sizing::comparator::extreme least {}
} -returnCodes error -result "no rows to pick the least from"

test comparator-extreme-unknown {a pick other than least or greatest fails} -body {
    sizing::comparator::extreme middle {{1 a} {2 b}}
} -returnCodes error -result "the pick is least or greatest, not 'middle'"

# The hand model

test comparator-current-pfet {a pFET's current is the table's, taken from its well at VDD} -body {
    set follower [dict get $sizes devices follower]
    set point [ekv::point $table pfet_01v8 [dict get $follower l] tt 27]
    set expected [ekv::current $point [dict get $follower w] [dict get $follower l] 0.95 0.6 1.8]
    set current [sizing::comparator::current $table $sizes follower $room 0.85 1.2 0.0]
    format %.6f [expr {$current / $expected}]
} -result 1.000000

test comparator-current-reversed {drain and source swapped give the current reversed} -body {
    expr {[sizing::comparator::current $table $sizes pair $room 0.9 0.5 0.2] == \
        -[sizing::comparator::current $table $sizes pair $room 0.9 0.2 0.5]}
} -result 1

test comparator-follower-gain {the followers keep a gain above 0.5 at 292 mV at their worst point} -body {
    expr {[lindex [sizing::comparator::least_follower_gain $table $sizes] 0] > 0.5}
} -result 1

test comparator-fold-margin {the folding source and the cascode keep their saturation at every check point} -body {
    expr {[lindex [sizing::comparator::least_fold_margin $table $sizes] 0] > 0}
} -result 1

test comparator-decay-ends {the two-pole step response starts at 1 and has settled after 20 time constants} -body {
    list [sizing::comparator::decay 0.0 5e-9 3e-9] \
        [expr {abs([sizing::comparator::decay 100e-9 5e-9 3e-9]) < 1e-8}]
} -result {1.0 1}

test comparator-decay-equal {equal time constants give the limit, not a division by zero} -body {
    set equal [sizing::comparator::decay 4e-9 4e-9 4e-9]
    format %.3f [expr {$equal / ((1 + 1.0) * exp(-1.0))}]
} -result 1.000

test comparator-delay-load {the hand delay grows with the output's load} -body {
    set light [dict get [sizing::comparator::delay $table $sizes $cold] total]
    set saved $sizing::comparator::output_load
    set sizing::comparator::output_load [expr {4 * $saved}]
    set heavy [dict get [sizing::comparator::delay $table $sizes $cold] total]
    set sizing::comparator::output_load $saved
    expr {$heavy > $light}
} -result 1

test comparator-delay-order {the first stage crosses its threshold before the gain stage, and CMP last} -body {
    set delay [sizing::comparator::delay $table $sizes $cold]
    expr {0 < [dict get $delay first] && [dict get $delay first] < [dict get $delay second] &&
        [dict get $delay second] < [dict get $delay total]}
} -result 1

# The offset's hand estimate and the mismatch samples

test comparator-offset-mirror {the mirror's share is its threshold sigma times its gm over the pair's and the followers' gain} -body {
    set estimate [sizing::comparator::offset $table $sizes $room]
    set gain [dict get $estimate follower_gain]
    set out [sizing::comparator::follower_output $table $sizes $room $sizing::comparator::input_middle \
        [sizing::comparator::follower_bias $table $sizes $room]]
    set stage [sizing::comparator::first_stage $table $sizes $room $out]
    set mirror [dict get $sizes devices mirror_output]
    set pair [dict get $sizes devices pair]
    set mirror_gm [ekv::gm [ekv::point $table nfet_01v8 [dict get $mirror l] tt 27] [dict get $mirror w] \
        [dict get $mirror l] [dict get $stage branch] 0.0 [dict get $stage first]]
    set pair_gm [ekv::gm [ekv::point $table nfet_01v8 [dict get $pair l] tt 27] [dict get $pair w] \
        [dict get $pair l] [dict get $stage pair] [dict get $stage tail] [dict get $stage fold]]
    set sigma [expr {[mismatch::finger_sigma_vt [mismatch::kit_folder] nfet_01v8 [dict get $mirror w] \
        [dict get $mirror l]] / sqrt([dict get $mirror fingers])}]
    set hand [expr {$sigma * $mirror_gm / ($pair_gm * $gain)}]
    set ratio [expr {[dict get $estimate terms mirror_output referred] / $hand}]
    expr {$ratio > 0.95 && $ratio < 1.05 ? "agrees" : "ratio $ratio"}
} -result agrees

test comparator-offset-sum {the total counts each matched device on both sides} -body {
    set estimate [sizing::comparator::offset $table $sizes $room]
    set sum 0.0
    dict for {name term} [dict get $estimate terms] {
        set sides [expr {$name in {mirror_diode mirror_output} ? 1 : 2}]
        set sum [expr {$sum + $sides * [dict get $term referred] ** 2}]
    }
    format %.6f [expr {[dict get $estimate total] / sqrt($sum)}]
} -result 1.000000

test comparator-offset-follower {a follower's threshold refers to the input one to one} -body {
    set term [dict get [sizing::comparator::offset $table $sizes $room] terms follower]
    set device [dict get $sizes devices follower]
    set finger [mismatch::finger_sigma_vt [mismatch::kit_folder] pfet_01v8 \
        [expr {[dict get $device w] / [dict get $device fingers]}] [dict get $device l]]
    format "%.4f %.4f" [dict get $term ratio] [expr {[dict get $term referred] * sqrt([dict get $device fingers]) / $finger}]
} -result "1.0000 1.0000"

test comparator-spread {mean and sample sigma over n - 1} -body {
    lmap value [sizing::comparator::spread {1e-3 2e-3 3e-3 4e-3}] {format %.6f $value}
} -result {0.002500 0.001291}

test comparator-spread-one {a sigma of one sample fails} -body {
    sizing::comparator::spread {1e-3}
} -returnCodes error -result "a spread needs two values or more, not 1"

test comparator-offset-limit {a sigma just past the 4 mV limit fails the run and one just inside passes} -body {
    list [sizing::comparator::over_limit 4.001e-3] [sizing::comparator::over_limit 3.999e-3]
} -result {1 0}

test comparator-offset-zero {a sigma of zero is not a pass} -body {
    sizing::comparator::over_limit 0.0
} -returnCodes error -result "an offset sigma must be positive, not '0.0'"

test comparator-sample-parse {a sample's threshold is read from its log} -body {
    sizing::comparator::parse_sample "threshold = 1.5e-01\nSAMPLE 7 threshold 0.150412\n" 7
} -result 0.150412

test comparator-sample-missing {a log without the threshold line fails} -body {
    sizing::comparator::parse_sample "threshold = 1.5e-01\n" 7
} -returnCodes error -result "sample 7: ngspice printed 0 threshold lines, not one"

test comparator-sample-garbled {a threshold that is not a number fails} -body {
    sizing::comparator::parse_sample "SAMPLE 7 threshold 0.15x\n" 7
} -returnCodes error -result "sample 7: the threshold: '0.15x' is not a number"

test comparator-sample-empty {a threshold that the search did not find fails} -body {
    sizing::comparator::parse_sample "SAMPLE 7 threshold \n" 7
} -returnCodes error -result "sample 7: the threshold: '' is not a number"

test comparator-sample-seed {a log of another sample fails} -body {
    sizing::comparator::parse_sample "SAMPLE 8 threshold 0.150412\n" 7
} -returnCodes error -result "sample 7: the log is of sample 8"

test comparator-sample-error {a log with an error line fails} -body {
    sizing::comparator::parse_sample "Error: &threshold: no such variable.\nSAMPLE 7 threshold 0.15\n" 7
} -returnCodes error -result "ngspice reported 'Error: &threshold: no such variable.'"

test comparator-sample-deck {a sample runs the check deck's search with mismatch on and its own seed} -body {
    set deck [sizing::comparator::sample_deck [mismatch::kit_folder] $sizes 12]
    set search [sizing::comparator::threshold_search $sizing::comparator::sample_span]
    set lines [split $deck \n]
    list [llength [lsearch -all -exact $lines ".param MC_MM_SWITCH=1"]] \
        [llength [lsearch -all -regexp $lines {MC_MM_SWITCH=0}]] \
        [lsearch -all -inline -regexp $lines {^\.option seed=}] \
        [expr {[string first [join $search \n] $deck] > 0}] \
        [expr {[lindex $search 4] eq [lindex [sizing::comparator::threshold_search 0.01] 4]}]
} -result {1 0 {{.option seed=12}} 1 1}

# The deck prints what predict gives, and nothing else

test comparator-deck-quantities {every predicted quantity has its CHECK line} -body {
    set printed {}
    foreach line [dict get [sizing::comparator::deck $sizes] measure] {
        if {[regexp {^echo CHECK (\S+) \$&(\S+)$} $line -> name vector]} {
            if {$name ne $vector} {error "$name is printed from $vector"}
            lappend printed $name
        }
    }
    expr {[lsort $printed] eq [lsort [dict keys [sizing::comparator::predict $table $sizes $room]]]}
} -result 1

test comparator-deck-delay {the deck's transient measures the delay from the middle of the input's step} -body {
    set measure [dict get [sizing::comparator::deck $sizes] measure]
    list [llength [lsearch -all -regexp $measure {^tran }]] \
        [llength [lsearch -all -regexp $measure {^meas tran crossing when above_half=0 rise=1 }]] \
        [lsearch -inline -regexp $measure {^let delay }]
} -result [list 1 1 "let delay = crossing - [expr {$sizing::comparator::step_time + 0.05e-9}]"]

test comparator-deck-fingers {the deck has one instance per finger and no m or nf} -body {
    set netlist [dict get [sizing::comparator::deck $sizes] netlist]
    list [regexp -all -line {^xfollower_a_\d+ } $netlist] \
        [dict get $sizes devices follower fingers] [regexp -nocase {\m(m|nf)=} $netlist]
} -result [list [dict get $sizes devices follower fingers] [dict get $sizes devices follower fingers] 0]

# Check points in ngspice against the prediction, through the shared harness

proc misses_at {point} {
    set process [dict get $point process]
    if {![info exists ::logs] || ![dict exists $::logs $process]} {
        set deck [sizing::check_deck [mismatch::kit_folder] $process comparator [sizing::comparator::deck $::sizes]]
        dict set ::logs $process [mismatch::run_ngspice [file join [temporaryDirectory] $process] check $deck]
    }
    set predicted [sizing::comparator::predict $::table $::sizes $point]
    set simulated [dict create $process [sizing::parse $process [dict get $::logs $process] [dict keys $predicted]]]
    lassign [sizing::compare [list $point $predicted] $simulated] rows
    set misses {}
    foreach row $rows {
        if {[lindex $row 4] > $sizing::tolerance} {lappend misses [lindex $row 1]}
    }
    return $misses
}

test comparator-check-room {at tt, 1.8 V and 27 C every quantity is within 10 % of the prediction} -body {
    misses_at $room
} -result {}

test comparator-check-hot {at tt, 1.8 V and 125 C every quantity is within 10 % of the prediction} -body {
    misses_at [dict replace $room temp 125]
} -result {}

test comparator-check-cold {at ss, 1.62 V and -40 C every quantity is within 10 % of the prediction} -body {
    misses_at $cold
} -result {}

file delete -force $scratch
cleanupTests
