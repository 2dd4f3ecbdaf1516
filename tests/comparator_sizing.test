# Tests of the comparator's hand sizing, its check deck and the harness that compares them.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases comparator_sizing]
source [file join $root design sizing comparator_check.tcl]

# ngspice runs go to a fresh folder outside the repository.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] comparator-sizing-test-[pid]]
file delete -force $scratch
configure -tmpdir $scratch

proc read_case {name} {
    set f [open [file join $::cases $name]]
    set text [read $f]
    close $f
    return $text
}

set table [ekv::load]
set sizes [sizing::comparator::size $table]
set room {process tt vdd 1.8 temp 27 res nom cap nom}

# Reading the check log

test comparator-parse-ok {a well-formed log gives each point's values} -body {
    set results [comparator_check::parse ok [read_case ok.out]]
    list [lsort [dict keys $results]] [dict get $results {-40 1.80} tail_voltage_low] \
        [dict get $results {27 1.80} follower_output_low]
} -result {{{-40 1.80} {27 1.80}} 0.3125 1.043}

test comparator-parse-garbled {a garbled number fails} -body {
    comparator_check::parse garbled [read_case garbled.out]
} -returnCodes error -match glob -result "*tail_voltage_low: '0.31.25' is not a number"

test comparator-parse-field-missing {a CHECK line without its value fails} -body {
    comparator_check::parse field_missing [read_case field_missing.out]
} -returnCodes error -match glob -result "field_missing: line * does not read: 'CHECK tail_voltage_low'"

test comparator-parse-error-line {an error line of ngspice fails} -body {
    comparator_check::parse error_line [read_case error_line.out]
} -returnCodes error -match glob -result "error_line: ngspice reported 'Error: no such vector v(tail)'"

test comparator-parse-before-point {a CHECK line before any point fails} -body {
    comparator_check::parse check_before_point [read_case check_before_point.out]
} -returnCodes error -match glob -result "*does not read: 'CHECK follower_output_low 1.102e+00'"

test comparator-parse-quantity-twice {a quantity printed twice at one point fails} -body {
    comparator_check::parse twice [read_case twice.out]
} -returnCodes error -result "twice: follower_output_low appears twice at the point -40 1.80"

test comparator-parse-point-twice {a point printed twice fails} -body {
    comparator_check::parse point_twice [read_case point_twice.out]
} -returnCodes error -result "point_twice: the point -40 1.80 appears twice"

test comparator-parse-empty {an empty log gives no point, and its comparison fails} -body {
    comparator_check::differences empty {tail_voltage_low 0.3} [dict create]
} -returnCodes error -result "empty: the deck printed no tail_voltage_low"

test comparator-point-missing {a point that the log lacks fails} -body {
    set simulated [dict create {tt nom nom} [comparator_check::parse ok [read_case ok.out]]]
    comparator_check::point_values $simulated [dict replace $room temp 125]
} -returnCodes error -result "the run of tt nom nom printed no point 125 1.80"

test comparator-point-empty-log {an empty log gives no point} -body {
    set simulated [dict create {tt nom nom} [comparator_check::parse empty ""]]
    comparator_check::point_values $simulated $room
} -returnCodes error -result "the run of tt nom nom printed no point 27 1.80"

test comparator-point-found {a point that the log holds is read} -body {
    set simulated [dict create {tt nom nom} [comparator_check::parse ok [read_case ok.out]]]
    comparator_check::point_values $simulated $room
} -result {follower_output_low 1.043 tail_voltage_low 0.395}

# Comparing the prediction with the log

test comparator-differences-extra {a quantity the prediction lacks fails} -body {
    comparator_check::differences extra {tail_voltage_low 0.3} {tail_voltage_low 0.3 fold_voltage 1.6}
} -returnCodes error -result "extra: the deck printed fold_voltage, which is not predicted"

test comparator-differences-zero {a prediction of zero fails} -body {
    comparator_check::differences zero {tail_voltage_low 0} {tail_voltage_low 0.3}
} -returnCodes error -result "zero: the prediction of tail_voltage_low is zero"

proc judged {values} {
    set compared {}
    foreach {point simulated} $values {
        lappend compared $point [comparator_check::differences x {tail_voltage_low 0.3} \
            [dict create tail_voltage_low $simulated]]
    }
    lassign [comparator_check::judge $compared] worst misses
    list [format %.4f [lindex $worst 0]] [dict get [lindex $worst end] temp] [llength $misses]
}

test comparator-judge-inside {9.9 % from the prediction is no miss} -body {
    judged [list $room [expr {0.3 * 1.099}]]
} -result {0.0990 27 0}

test comparator-judge-past {10.1 % from the prediction is a miss} -body {
    judged [list $room [expr {0.3 * 1.101}]]
} -result {0.1010 27 1}

test comparator-judge-past-low {10.1 % below the prediction is a miss} -body {
    judged [list $room [expr {0.3 * 0.899}]]
} -result {0.1010 27 1}

test comparator-judge-worst-first {the worst is picked when it comes first} -body {
    judged [list [dict replace $room temp -40] 0.36 $room 0.31]
} -result {0.2000 -40 1}

test comparator-judge-worst-last {the worst is picked when it comes last} -body {
    judged [list $room 0.31 [dict replace $room temp -40] 0.36]
} -result {0.2000 -40 1}

test comparator-judge-empty {nothing to judge fails} -body {
    comparator_check::judge {}
} -returnCodes error -result "nothing was compared"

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

# The delay run's log

test comparator-delay-ok {a delay line reads} -body {
    comparator_check::parse_delay ok [read_case delay_ok.out]
} -result 6.48583e-8

test comparator-delay-missing {a log without a delay fails} -body {
    comparator_check::parse_delay missing [read_case delay_missing.out]
} -returnCodes error -result "missing: 0 DELAY lines, not one"

test comparator-delay-garbled {a garbled delay fails} -body {
    comparator_check::parse_delay garbled [read_case delay_garbled.out]
} -returnCodes error -match glob -result "*'6.4.8e-08' is not a number"

test comparator-delay-twice {two delays fail} -body {
    comparator_check::parse_delay twice [read_case delay_twice.out]
} -returnCodes error -result "twice: 2 DELAY lines, not one"

# The hand model

test comparator-body-at-bulk {with the source at the bulk the current is the table's} -body {
    set point [ekv::point $table pfet_01v8 0.5 tt 27]
    expr {[sizing::comparator::body_current $point 4 0.5 0.7 0.0 0.9] == [ekv::current $point 4 0.5 0.7 0.0 0.9]}
} -result 1

test comparator-body-raised {a source 0.7 V above the bulk raises the threshold by 0.1608 V} -body {
    set point [ekv::point $table pfet_01v8 0.5 tt 27]
    set raised [sizing::comparator::body_current $point 4 0.5 1.5608 0.7 1.6]
    format %.3f [expr {$raised / [ekv::current $point 4 0.5 0.7 0.0 0.9]}]
} -result 1.000

test comparator-body-reversed {drain and source swapped give the current reversed} -body {
    set point [ekv::point $table nfet_01v8 2 tt 27]
    expr {[sizing::comparator::body_current $point 8 2 0.9 0.5 0.2] == \
        -[sizing::comparator::body_current $point 8 2 0.9 0.2 0.5]}
} -result 1

test comparator-law-ptat {the private ptat law grows 2.15 times from -40 to 125 C} -body {
    set cold [sizing::laws::current ptat 1.0 {temp -40 res nom}]
    set hot [sizing::laws::current ptat 1.0 {temp 125 res nom}]
    format %.2f [expr {$hot / $cold}]
} -result 2.15

test comparator-law-unknown {an unknown law fails} -body {
    sizing::laws::current constant 1.0 {temp 27 res nom}
} -returnCodes error -result "the bias law is ptat or flat, not 'constant'"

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

test comparator-deck-fingers {the deck has one instance per finger and no m or nf} -body {
    set netlist [dict get [sizing::comparator::deck $sizes] netlist]
    list [regexp -all -line {^xfollower_a_\d+ } $netlist] \
        [dict get $sizes devices follower fingers] [regexp -nocase {\m(m|nf)=} $netlist]
} -result [list [dict get $sizes devices follower fingers] [dict get $sizes devices follower fingers] 0]

# Check points in ngspice against the prediction

proc misses_at {point name} {
    set deck [sizing::comparator::deck $::sizes]
    set group [comparator_check::group_key $point]
    set text [mismatch::run_ngspice [file join [temporaryDirectory] $name] check \
        [comparator_check::group_deck $deck $group [list $point]]]
    set simulated [dict create $group [comparator_check::parse $name $text]]
    set rows [comparator_check::differences $name [sizing::comparator::predict $::table $::sizes $point] \
        [comparator_check::point_values $simulated $point]]
    set misses {}
    foreach row $rows {
        if {[lindex $row 0] > $comparator_check::tolerance} {lappend misses [lindex $row 1]}
    }
    return $misses
}

test comparator-check-room {at tt, 1.8 V and 27 C every quantity is within 10 % of the prediction} -body {
    misses_at $room room
} -result {}

test comparator-check-hot {at tt, 1.8 V and 125 C every quantity is within 10 % of the prediction} -body {
    misses_at [dict replace $room temp 125] hot
} -result {}

test comparator-check-cold {at ss, 1.62 V and -40 C every quantity is within 10 % of the prediction} -body {
    misses_at {process ss vdd 1.62 temp -40 res high cap high} cold
} -result {}

file delete -force $scratch
cleanupTests
