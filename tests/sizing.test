# Tests of the sizing check's log reading and comparison, and of one block's deck against its prediction.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing]
source [file join $root design sizing check.tcl]

proc read_case {name} {
    set f [open [file join $::cases $name]]
    set text [read $f]
    close $f
    return $text
}

proc at {process vdd temp} {
    return [dict create process $process vdd $vdd temp $temp res nom cap nom]
}

# Reading the log

test sizing-parse-ok {every CHECK line of a process is read with its point} -body {
    set values [sizing::parse sf [read_case ok.out] {ptat_current ptat_gate}]
    list [dict size $values] [dict get $values {27 1.62 ptat_current}] [dict get $values {125 1.98 ptat_gate}]
} -result {18 2.5e-7 0.4814}

test sizing-parse-not-a-number {a garbled number fails} -body {
    sizing::parse sf [read_case not_a_number.out] {ptat_current ptat_gate}
} -returnCodes error -result "sf: the line 'CHECK 27 1.62 ptat_gate 0.55.0000': '0.55.0000' is not a number"

test sizing-parse-garbled {two CHECK lines run together fail} -body {
    sizing::parse sf [read_case garbled.out] {ptat_current ptat_gate}
} -returnCodes error -match glob -result "sf: cannot read the line 'CHECK -40 1.98 ptat_current 2.1e-07 CHECK*"

test sizing-parse-missing {a value the deck did not print fails} -body {
    sizing::parse sf [read_case missing_value.out] {ptat_current ptat_gate}
} -returnCodes error -result "sf: no value for ptat_gate at 1.98 V, 125 C"

test sizing-parse-extra {a point that was not asked for fails} -body {
    sizing::parse sf [read_case extra_value.out] {ptat_current ptat_gate}
} -returnCodes error -result "sf: 85 1.62 ptat_gate was not asked for"

test sizing-parse-twice {a value printed twice fails} -body {
    sizing::parse sf [read_case twice.out] {ptat_current ptat_gate}
} -returnCodes error -result "sf: 27 1.62 ptat_gate appears twice"

test sizing-parse-error-line {an ngspice error line fails though the values are all there} -body {
    sizing::parse sf [read_case error_line.out] {ptat_current ptat_gate}
} -returnCodes error -result "sf: ngspice reported 'Error: measure ptat failed'"

test sizing-parse-empty {an empty log fails} -body {
    sizing::parse sf "" {ptat_current}
} -returnCodes error -result "sf: no value for ptat_current at 1.62 V, -40 C"

test sizing-parse-missing-log {a log that was never written fails} -body {
    mismatch::read_text [file join $cases no_such.out] "the check log"
} -returnCodes error -match glob -result "cannot read the check log '*no_such.out'"

# Comparison

test sizing-compare-inside {10 % under and over the prediction is within the tolerance} -body {
    set simulated [dict create tt [dict create {27 1.8 current} 0.9 {-40 1.8 current} 1.1]]
    lassign [sizing::compare [list [at tt 1.8 27] {current 1.0} [at tt 1.8 -40] {current 1.0}] $simulated] rows worst
    expr {[lindex $worst 4] <= $sizing::tolerance + 1e-12}
} -result 1

test sizing-compare-just-past {a value 10.01 % off the prediction is past the tolerance} -body {
    set simulated [dict create tt [dict create {27 1.8 current} 1.1001]]
    lassign [sizing::compare [list [at tt 1.8 27] {current 1.0}] $simulated] rows worst
    expr {[lindex $worst 4] > $sizing::tolerance}
} -result 1

test sizing-compare-worst-first {the worst row is found when it comes first} -body {
    set simulated [dict create tt [dict create {-40 1.8 current} 1.3 {27 1.8 current} 1.05 {125 1.8 current} 0.98]]
    set predictions [list [at tt 1.8 -40] {current 1.0} [at tt 1.8 27] {current 1.0} [at tt 1.8 125] {current 1.0}]
    lassign [sizing::compare $predictions $simulated] rows worst
    lrange $worst 0 1
} -result {{tt 1.8 V -40 C} current}

test sizing-compare-worst-last {the worst row is found when it comes last} -body {
    set simulated [dict create tt [dict create {-40 1.8 current} 0.98 {27 1.8 current} 1.05 {125 1.8 current} 0.7]]
    set predictions [list [at tt 1.8 -40] {current 1.0} [at tt 1.8 27] {current 1.0} [at tt 1.8 125] {current 1.0}]
    lassign [sizing::compare $predictions $simulated] rows worst
    lrange $worst 0 1
} -result {{tt 1.8 V 125 C} current}

test sizing-compare-missing {a prediction with no simulated value fails} -body {
    sizing::compare [list [at tt 1.8 27] {current 1.0 gate 0.5}] [dict create tt [dict create {27 1.8 current} 1.0]]
} -returnCodes error -result "no simulated gate at tt 1.8 V 27 C"

test sizing-compare-zero {a prediction of zero cannot be judged within a tolerance} -body {
    sizing::compare [list [at tt 1.8 27] {current 0}] [dict create tt [dict create {27 1.8 current} 1e-9]]
} -returnCodes error -result "a prediction of zero cannot be compared within a tolerance"

test sizing-compare-nothing {no prediction at all fails} -body {
    sizing::compare {} {}
} -returnCodes error -result "no prediction to compare"

# The check's points and deck

test sizing-points {tt at 1.8 V, ss and ff at 1.8 V and their own supplies, sf and fs at all three, each at three temperatures} -body {
    llength [sizing::points]
} -result 33

test sizing-deck-points {the deck for sf runs its three supplies at every temperature and tags each CHECK line} -body {
    set deck [sizing::check_deck [mismatch::kit_folder] sf test {netlist {vsupply vdd 0 1.8} measure {op {echo CHECK v $&v}}}]
    list [regexp -all -line {^alter vsupply} $deck] [regexp -all -line {^echo CHECK 125 1.98 v } $deck] \
        [regexp -line {^\.param sheet_scale=1.0$} $deck]
} -result {9 1 1}

test sizing-sheet-scale {the high sheet corner is 15 % above nominal, and the low 15 % below} -body {
    set kit [mismatch::kit_folder]
    list [format %.3f [sizing::sheet_scale $kit high]] [format %.3f [sizing::sheet_scale $kit low]]
} -result {1.150 0.850}

cleanupTests
