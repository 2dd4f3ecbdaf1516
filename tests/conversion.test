# Tests of the control's d_cosim check: hand codes, the reading of ngspice's log and one run of the deck.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases conversion]
set work [file join $root build tests conversion]
source [file join $root checks conversion.tcl]

proc case {name} {
    return [file join $::cases $name]
}

set deck_text [conversion::read_text [case deck.sp] "the test deck"]
set passing [conversion::read_text [case pass.out] "the passing log"]
set model [conversion::model [conversion::parameters $deck_text deck.sp] deck.sp]

# The passing log with one line changed.
proc changed {pattern replacement} {
    set text $::passing
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "changed: '$pattern' does not occur once in pass.out"
    }
    return $text
}

proc compare {log {deck ""} {clock 128}} {
    if {$deck eq ""} {set deck $::deck_text}
    return [conversion::compare $log $deck $clock deck.sp]
}

# Hand values. The ramp rises 25 nA * 100 ns / 2.1 pF = 1.190476 mV in a clock, and the divider gives
# 80 / (320 + 80) = 0.2 of the input.
#   middle of code 128: 5 * (21 + 128.5 * 1.190476) mV = 5 * 173.976190 mV = 0.869881 V
#   start of code 128:  5 * (21 + 128 * 1.190476) mV   = 5 * 173.380952 mV = 0.866905 V
#   middle of clock 248, past the last ramp clock: 5 * (21 + 248.5 * 1.190476) mV = 1.584167 V
#   0.1 V divides to 20 mV, below V_L
# 0.1 mV at the input moves the crossing by 0.1 / (5 * 1.190476) = 0.017 clocks.

test conversion-hand-middle {the middle of code 128 gives code 128 at 128.5 clocks} -body {
    list [conversion::hand_code 0.869881 $model] [format %.4f [conversion::crossing 0.869881 $model]]
} -result {128 128.5000}

test conversion-hand-edge {0.1 mV either side of the start of code 128 gives 128 and 127} -body {
    list [conversion::hand_code [expr {0.866905 + 1e-4}] $model] \
        [conversion::hand_code [expr {0.866905 - 1e-4}] $model]
} -result {128 127}

test conversion-hand-ends {below V_L reads 0, and a crossing in clock 248 reads 255} -body {
    list [conversion::hand_code 0.1 $model] [conversion::hand_code 1.584167 $model]
} -result {0 255}

test conversion-hand-slope {a doubled ramp current halves the code} -body {
    set fast [conversion::model [dict replace [conversion::parameters $deck_text deck.sp] ramp_current 50e-9] x]
    conversion::hand_code 0.869881 $fast
} -result 64

test conversion-clocks {the clocks of the run stand for codes 0, 1, 127, 128, 246, 247 and 255} -body {
    lmap clock $conversion::clocks {conversion::clock_code $clock}
} -result {0 0 1 127 128 246 247 255}

# The committed log, of the input in the middle of ramp clock 128 at 1.8 V

test conversion-log-passes {the committed log agrees with its hand code} -body {
    lassign [compare $passing] line failed
    list $failed [string match "clock 128, input 0.86988 V, crossing at 128.50 clocks, hand 128, code 128,*agrees" \
        $line]
} -result {0 1}

test conversion-code-above {a code one above its hand value fails} -body {
    lassign [compare [changed {^code = 128$} "code = 129"]] line failed
    list $failed [string match "*hand 128, code 129,*FAILS: the code differs from the hand code" $line]
} -result {1 1}

test conversion-code-below {a code one below its hand value fails} -body {
    lassign [compare [changed {^code = 128$} "code = 127"]] line failed
    list $failed [string match "*hand 128, code 127,*FAILS: the code differs from the hand code" $line]
} -result {1 1}

test conversion-slope-doubled {the log against a deck with twice the capacitance fails} -body {
    regsub {ramp_capacitance=2.1p} $deck_text {ramp_capacitance=4.2p} doubled
    lassign [compare $passing $doubled] line failed
    list $failed [string match "*crossing at 257.00 clocks, hand 255, code 128,*" $line]
} -result {1 1}

test conversion-valid-low {VALID low on the judged conversion fails} -body {
    lassign [compare [changed {^valid = 1$} "valid = 0"]] line failed
    list $failed [string match "*FAILS: VALID is low on the judged conversion" $line]
} -result {1 1}

test conversion-valid-fixed-level {VALID at 1.8 V on a 1.62 V supply fails} -body {
    lassign [compare [changed {^valid = 1$} "valid = 1.11111"]] line failed
    list $failed [string match "*FAILS: VALID lies at 1.111 of the supply, so a bridge does not follow VDD" $line]
} -result {1 1}

test conversion-near-edge {an input at the start of its code fails} -body {
    lassign [compare [changed {^vin = 0.869881$} "vin = 0.866905"]] line failed
    list $failed [string match "*FAILS: the crossing lies within 0.25 of a clock from an edge" $line]
} -result {1 1}

test conversion-off-target {an input that misses the code of its clock fails} -body {
    lassign [compare $passing $deck_text 127] line failed
    list $failed [string match "*FAILS: the input gives the hand code 128, not the 127 of its clock 127" $line]
} -result {1 1}

test conversion-past-top {an input past the last ramp clock read as 247 fails} -body {
    lassign [compare [changed {^vin = 0.869881$} "vin = 1.58417"] $deck_text 248] line failed
    list $failed [string match "*hand 255, code 128,*FAILS: the code differs from the hand code" $line]
} -result {1 1}

test conversion-line-missing {a missing code line fails} -body {
    compare [changed {^code = 128\n} ""]
} -returnCodes error -result "ngspice printed no code"

test conversion-garbled {a garbled number fails} -body {
    compare [changed {^vin = 0.869881$} "vin = 0.86.9881"]
} -returnCodes error -result "ngspice's vin: '0.86.9881' is not a number"

test conversion-twice {a figure printed twice fails} -body {
    compare [changed {^code = 128$} "code = 128\ncode = 128"]
} -returnCodes error -result "ngspice printed code twice"

test conversion-no-code {a code outside 0 to 255 fails} -body {
    compare [changed {^code = 128$} "code = 256"]
} -returnCodes error -result "ngspice printed code = 256, which is no code"

test conversion-error-line {an ngspice error line fails} -body {
    compare [changed {^code = 128$} "code = 128\nError: no such vector done_at"]
} -returnCodes error -result "ngspice reported 'Error: no such vector done_at'"

test conversion-library-not-loaded {a library that did not load fails} -body {
    compare [changed {^code = 128$} "code = 128\nd_cosim failed to load simulation binary."]
} -returnCodes error -result "ngspice reported 'd_cosim failed to load simulation binary.'"

test conversion-parameter-twice {a model parameter given twice fails} -body {
    conversion::parameters "$deck_text\n.param ramp_low=20m" deck.sp
} -returnCodes error -result "deck.sp: the parameter ramp_low is given twice"

test conversion-parameter-missing {a deck without V_L fails} -body {
    regsub {ramp_low=21m } $deck_text {} without
    compare $passing $without
} -returnCodes error -result "deck.sp: no parameter ramp_low"

test conversion-supplies {the supplies are read from the corners alone, once each} -body {
    conversion::supplies [case corners.toml]
} -result {1.2 1.5}

# The command line

test conversion-command-passes {compare on the committed log passes and says so last} -body {
    set output [exec tclsh [file join $root checks conversion.tcl] compare [case pass.out] [case deck.sp] 128]
    lindex [split $output \n] end
} -result "conversion: every conversion agrees with its hand code"

test conversion-command-fails {compare on a log with a wrong code exits non-zero} -body {
    file mkdir $work
    set path [file join $work code_above.log]
    set f [open $path w]
    puts -nonewline $f [changed {^code = 128$} "code = 129"]
    close $f
    list [catch {exec tclsh [file join $root checks conversion.tcl] compare $path [case deck.sp] 128} output] \
        [lindex [split $output \n] end-1]
} -result {1 {conversion: 1 of 1 conversions fail}}

test conversion-no-library {a run without the library fails} -setup {
    set kept $conversion::library
    set conversion::library [file join $work absent.so]
} -body {
    conversion::run_one [file join $work absent] [lindex [conversion::supplies] 0] 128
} -cleanup {
    set conversion::library $kept
} -returnCodes error -match glob -result "no library *absent.so: run make"

test conversion-no-clock-line {a deck without its ramp_clock line fails} -setup {
    set kept $conversion::deck
    set conversion::deck [file join $work no_clock.sp]
    file mkdir $work
    regsub -line {^\.param ramp_clock=0$} $deck_text {} without
    set f [open $conversion::deck w]
    puts -nonewline $f $without
    close $f
} -body {
    conversion::run_one [file join $work no_clock] [lindex [conversion::supplies] 0] 128
} -cleanup {
    set conversion::deck $kept
} -returnCodes error -match glob -result "*no_clock.sp: no single line .param ramp_clock=VALUE"

# The deck at the lowest of signoff's supplies, with the library that make builds.

test conversion-deck {the deck's conversion in ramp clock 247 agrees with its hand code} -body {
    set vdd [lindex [conversion::supplies] 0]
    set output [conversion::run_one [file join $work run] $vdd 247]
    lassign [conversion::compare $output [conversion::read_text $conversion::deck "the deck"] 247 deck] line failed
    list $failed [string match "*hand 247, code 247,*" $line]
} -result {0 1}

cleanupTests
