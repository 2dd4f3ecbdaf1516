# The mirror law: its error against the limit, the hand value at 27 C, signoff's figures and the bench deck.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design mirror_law.tcl]
set cases [file join $root tests cases mirror_law]
set work [file join $root build tests mirror_law]
file delete -force $work
file mkdir $work

proc law {a0 temp} {
    expr {$a0 ** (300.15 / ($temp + 273.15))}
}

# A values.csv with the three ratios at tt, ss and ff on the layout, and the law error that the bench would
# print, from RATIOS {cold room hot} at every corner.
proc write_values {name ratios} {
    set lines [list "row,where,value,unit,netlist"]
    lassign $ratios cold room hot
    set error [expr {100.0 * max(abs($cold / [law $room -40] - 1), abs($hot / [law $room 125] - 1))}]
    foreach corner {tt ss ff} {
        lappend lines "mirror_law,$corner,$error,%,layout"
    }
    foreach row {mirror_law_cold mirror_law_room mirror_law_hot} value $ratios {
        foreach corner {tt ss ff} {
            lappend lines "$row,$corner,$value,,layout"
        }
    }
    set path [file join $::work $name.csv]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

# a hand value at the simulated A, so that only the law is judged
proc law_verdicts {path} {
    lassign [mirror_law::compare $path [dict create ratio 1.649] 5] lines failed
    list $failed [lsearch -all -inline -glob $lines "law error*"]
}

# the law
test mirror-law-exact-value {ratios on the law have an error under 1e-9 %} -body {
    expr {[lindex [mirror_law::law_error [dict create -40 [law 1.65 -40] 27 1.65 125 [law 1.65 125]]] 0] < 1e-9}
} -result 1
test mirror-law-worst-first {the worst temperature is picked when it comes first} -body {
    mirror_law::law_error [dict create -40 [expr {1.04 * [law 1.65 -40]}] 27 1.65 125 [expr {1.03 * [law 1.65 125]}]]
} -match glob -result {4.0000* -40}
test mirror-law-worst-last {the worst temperature is picked when it comes last} -body {
    mirror_law::law_error [dict create -40 [expr {1.03 * [law 1.65 -40]}] 27 1.65 125 [expr {0.96 * [law 1.65 125]}]]
} -match glob -result {4.0000* 125}
test mirror-law-worst-first-in-order {the order of the dict does not move the worst} -body {
    mirror_law::law_error [dict create 125 [expr {0.97 * [law 1.65 125]}] 27 1.65 -40 [expr {1.04 * [law 1.65 -40]}]]
} -match glob -result {4.0000* -40}
test mirror-law-no-room {ratios without 27 C fail} -body {
    mirror_law::law_error [dict create -40 1.8 125 1.4]
} -returnCodes error -result "no ratio at 27 C, which the law needs for A0"
test mirror-law-negative {a negative ratio fails} -body {
    mirror_law::law_error [dict create -40 -1.8 27 1.65 125 1.4]
} -returnCodes error -match glob -result "the ratio at -40 C is -1.8*"

# the comparison against the limit
test mirror-law-past-limit {a law error just past 5 % fails} -body {
    law_verdicts [write_values past [list [expr {1.0501 * [law 1.649 -40]}] 1.649 [law 1.649 125]]]
} -match glob -result {3 {{law error 5.010 % on the layout at tt, worst at -40 C: FAILS the 5 % limit} *}}
test mirror-law-under-limit {a law error just under 5 % passes} -body {
    law_verdicts [write_values under [list [expr {1.0499 * [law 1.649 -40]}] 1.649 [law 1.649 125]]]
} -match glob -result {0 {{law error 4.990 % on the layout at tt, worst at -40 C: within 5 %} *}}
test mirror-law-past-limit-hot {a law error just past 5 % at 125 C fails} -body {
    law_verdicts [write_values past_hot [list [law 1.649 -40] 1.649 [expr {0.9499 * [law 1.649 125]}]]]
} -match glob -result {3 {{law error 5.010 % on the layout at tt, worst at 125 C: FAILS the 5 % limit} *}}
test mirror-law-constant {ratios without the law's scaling, A constant, fail} -body {
    lindex [law_verdicts [write_values constant {1.649 1.649 1.649}]] 0
} -result 3
test mirror-law-inverted {ratios that follow A0^(T/T0) fail} -body {
    set inverted [list [expr {1.649 ** (233.15 / 300.15)}] 1.649 [expr {1.649 ** (398.15 / 300.15)}]]
    lindex [law_verdicts [write_values inverted $inverted]] 0
} -result 3
test mirror-law-bench-disagrees {a bench error that is not the law error of its ratios fails} -body {
    set path [write_values disagree [list [law 1.649 -40] 1.649 [law 1.649 125]]]
    set f [open $path]
    set text [read $f]
    close $f
    regsub {mirror_law,tt,[^,]*,} $text {mirror_law,tt,0.02,} text
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    lassign [mirror_law::compare $path [dict create ratio 1.649] 5] lines failed
    list $failed [lsearch -inline -glob $lines "the bench printed 0.0200 %*"]
} -match glob -result {1 {*on the layout at tt, against 0.0000 % here: DISAGREES by more than 0.01 %}}

# signoff's figures
test mirror-law-values-ok {signoff's figures of the built cell pass} -body {
    lassign [mirror_law::compare [file join $cases values_ok.csv] [dict create ratio 1.70] 5] lines failed
    list $failed [llength $lines]
} -result {0 7}
foreach {name message} {
    missing_file "cannot read signoff's figures '*values_missing_file.csv'"
    garbled      "*line 11, the value of mirror_law_cold: '1.87632.73453' is not a number"
    missing_row  "*: no row 'mirror_law_hot'"
    missing_line "*: no line of mirror_law_hot on the layout at ss"
    wrong_unit   "*: mirror_law_room is given in '%', and a current ratio has no unit"
    twice        "*: mirror_law_cold is given twice on the layout at ss"
    empty        "*: no row 'mirror_law_cold'"
} {
    test mirror-law-values-$name "signoff's figures with $name fail" -body {
        mirror_law::compare [file join $cases values_$name.csv] [dict create ratio 1.70] 5
    } -returnCodes error -match glob -result $message
}
test mirror-law-command-missing-file {the command fails on a missing values.csv} -body {
    set status [catch {exec tclsh [file join $root design mirror_law.tcl] compare \
        [file join $cases values_missing_file.csv] 2>@1} output]
    list $status [string match "mirror_law: cannot read signoff's figures*" $output]
} -result {1 1}

# the limit
test mirror-law-limit {the limit is the locked row's 5 %} -body {
    mirror_law::limit
} -result 5.0
test mirror-law-limit-missing {a limits file without the row fails} -body {
    mirror_law::limit [file join $root signoff adc.limits.toml]
} -returnCodes error -match glob -result "*adc.limits.toml: no row mirror_law"

# the hand value
set table [ekv::load]
set point [ekv::point $table nfet_01v8 4 tt 27]
set hand [mirror_law::hand_ratio $point 0.02]
test mirror-law-hand-value {the hand A at 27 C is exp(kappa 20 mV / UT)} -body {
    format %.4f $hand
} -result [format %.4f [expr {exp([dict get $point kappa] * 0.02 / (1.380649e-23 * 300.15 / 1.602176634e-19))}]]
foreach {name measured result} [list \
    just-under-above [expr {1.0999 * $hand}] 1 \
    just-past-above  [expr {1.1001 * $hand}] 0 \
    just-under-below [expr {0.9001 * $hand}] 1 \
    just-past-below  [expr {0.8999 * $hand}] 0 \
    simulated        1.6490693054 1] {
    test mirror-law-hand-$name "a simulated A $name the hand value's 10 % agrees: $result" -body {
        mirror_law::hand_agrees $hand $measured
    } -result $result
}
test mirror-law-hand-doubled-exponent {a hand value with a doubled exponent disagrees with the simulated A} -body {
    mirror_law::hand_agrees [expr {$hand ** 2}] 1.6490693054
} -result 0
test mirror-law-hand-swapped-sign {a hand value with a swapped sign disagrees with the simulated A} -body {
    mirror_law::hand_agrees [expr {1.0 / $hand}] 1.6490693054
} -result 0
test mirror-law-hand-compare {the comparison fails on a hand value with a doubled exponent} -body {
    lassign [mirror_law::compare [file join $cases values_ok.csv] [dict create ratio [expr {$hand ** 2}]] 5] \
        lines failed
    list $failed [lindex $lines end]
} -match glob -result {1 {A 1.6491 on the layout at tt and 27 C against the hand value 2.88*DISAGREES by more than 10 %}}
test mirror-law-inversion {the cell runs at an inversion coefficient of 0.1 or less everywhere} -body {
    lindex [mirror_law::check_inversion [mirror_law::estimate $table]] 1
} -result 0
test mirror-law-inversion-past {an inversion coefficient just past 0.1 fails} -body {
    mirror_law::check_inversion [dict create inversion {0.1001 output ss -40}]
} -result {{the output at ss and -40 C runs at an inversion coefficient of 0.1001, above 0.1} 1}
test mirror-law-inversion-at {an inversion coefficient of 0.1 passes} -body {
    lindex [mirror_law::check_inversion [dict create inversion {0.1 output ss -40}]] 1
} -result 0
test mirror-law-cell-not-gated {a mirror without a gate net of its own is refused} -body {
    mirror_law::cell_size [file join $root primitives mirror_1to1_2u.params]
} -returnCodes error -match glob -result "*mirror_1to1_2u.params: the law needs an input and one output whose gates*"

# The bench deck, and copies of it from tests/faults, on the cell's schematic at tt
set schematic [file join $work mirror_1to1_25n_gate.spice]
tunrung::write_text $schematic [tunrung::spice_text [tunrung::plan \
    [tunrung::params::read_file [file join $root primitives mirror_1to1_25n_gate.params]]]]
proc bench_copy {patch} {
    set folder [file join $::work copy_[file rootname $patch]]
    file delete -force $folder
    file mkdir [file join $folder benches]
    file copy [file join $::root benches mirror_law.sp] [file join $folder benches]
    if {$patch ne ""} {
        exec patch -s -p1 -d $folder -i [file join $::root tests faults $patch]
    }
    return [mismatch::read_text [file join $folder benches mirror_law.sp] "the bench copy"]
}
test mirror-law-deck {the bench on the schematic at tt gives a law error under 5 %} -body {
    set figures [mirror_law::run_schematic [file join $work deck] [bench_copy ""] $schematic]
    list [expr {[dict get $figures error_pct] < [mirror_law::limit]}] \
        [format %.3f [lindex [mirror_law::law_error [dict create -40 [dict get $figures a_cold] \
            27 [dict get $figures a_room] 125 [dict get $figures a_hot]]] 0]] \
        [format %.3f [dict get $figures error_pct]]
} -match regexp -result {^1 ([0-9.]+) \1$}
foreach patch {mirror_law_unscaled.patch mirror_law_inverted.patch} {
    test mirror-law-deck-[file rootname $patch] "the copy $patch gives a law error above 5 %" -body {
        set figures [mirror_law::run_schematic [file join $work [file rootname $patch]] [bench_copy $patch] \
            $schematic]
        expr {[dict get $figures error_pct] > [mirror_law::limit]}
    } -result 1
}
test mirror-law-deck-error-named {a deck that ngspice cannot run names ngspice's complaint} -body {
    set deck [string map {mirror_1to1_25n_gate nokit_mirror} [bench_copy ""]]
    catch {mirror_law::run_schematic [file join $work error] $deck $schematic} message
    regexp {ngspice (reported|failed)} $message
} -result 1
test mirror-law-deck-no-figure {a log without the law error fails} -body {
    set deck [string map {"print error_pct a_room" "print a_room"} [bench_copy ""]]
    mirror_law::run_schematic [file join $work no_figure] $deck $schematic
} -returnCodes error -match glob -result "ngspice printed no error_pct in *"
test mirror-law-deck-garbled {a log with a garbled law error fails} -body {
    set deck [string map {"print error_pct a_room a_cold a_hot" "echo error_pct = 1.4.2\nprint a_room a_cold a_hot"} \
        [bench_copy ""]]
    mirror_law::run_schematic [file join $work garbled] $deck $schematic
} -returnCodes error -result "ngspice's error_pct: '1.4.2' is not a number"
test mirror-law-deck-missing-schematic {a missing schematic fails} -body {
    mirror_law::run_schematic [file join $work missing] [bench_copy ""] [file join $work no_such.spice]
} -returnCodes error -match glob -result "cannot read the schematic of mirror_1to1_25n_gate*"

cleanupTests
