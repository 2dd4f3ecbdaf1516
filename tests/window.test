# Tests of the full-scale window's margins, worst rows and verdict.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design window.tcl]

proc rounded {figures} {
    dict map {key value} $figures {format %.2f $value}
}

# One point

# The architecture's worked case. Its text rounds q to 1.4 %, which gives 16.6 mV at the top, and its 16.9 mV
# is the figure for q = 1.3 %.
test window-architecture-case {W = 6.0 mV, d = -5 % at the top and +5 % at the bottom, q = 1.3 %, V0 of 19 and 24 mV} \
        -body {
    list [format %.1f [dict get [window::point 6.0e-3 0.013 -0.05 0.019] top_mv]] \
        [format %.1f [dict get [window::point 6.0e-3 0.013 0.05 0.024] bottom_mv]] \
        [format %+.2f [dict get [window::point 6.0e-3 0.013 0.05 0.024] dnl_high]]
} -result {16.9 14.7 +0.36}

test window-architecture-rounded {the same case with q rounded to 1.4 % gives 16.6 mV at the top} -body {
    format %.1f [dict get [window::point 6.0e-3 0.014 -0.05 0.019] top_mv]
} -result 16.6

test window-point-figures {every figure of one point} -body {
    rounded [window::point 6.0e-3 0.0 0.0 0.020]
} -result {top_mv 36.40 bottom_mv 18.80 dnl_high 0.28 dnl_low 0.28}

test window-point-trim-error {the trim error narrows the top and widens the bottom code} -body {
    rounded [window::point 6.0e-3 0.02 0.0 0.020]
} -result {top_mv 30.47 bottom_mv 18.78 dnl_high 0.31 dnl_low 0.25}

# Limits, each just past and just inside. With q = 0 and d = -5 % the top margin is V0 + 1.58 mV, with q = d = 0
# and W = 6.0 mV the bottom margin is 38.8 mV - V0, and the DNL limit lies at W = 7.03125 mV.

proc one_row {W q d v0_low v0_high} {
    window::verdict [window::worst [list [list part $W $q $d $v0_low $v0_high]]]
}

test window-top-past {a top margin of 11.99 mV fails} -body {
    one_row 6.0e-3 0 -0.05 0.01041 0.020
} -result {{the top range margin is 11.99 mV at part, below 12 mV}}

test window-top-inside {a top margin of 12.01 mV passes} -body {
    one_row 6.0e-3 0 -0.05 0.01043 0.020
} -result {}

test window-bottom-past {a bottom margin of 11.99 mV fails} -body {
    one_row 6.0e-3 0 0 0.020 0.02681
} -result {{the bottom range margin is 11.99 mV at part, below 12 mV}}

test window-bottom-inside {a bottom margin of 12.01 mV passes} -body {
    one_row 6.0e-3 0 0 0.020 0.02679
} -result {}

test window-dnl-past {a code width of 7.032 mV fails the DNL} -body {
    one_row 7.032e-3 0 0 0.019 0.024
} -result {{the DNL from gain is +0.500 LSB at part, above 0.5 LSB}}

test window-dnl-inside {a code width of 7.030 mV passes the DNL} -body {
    one_row 7.030e-3 0 0 0.019 0.024
} -result {}

test window-all-fail {a part failing every row gets three sentences} -body {
    one_row 6.0e-3 0.2 0 0.019 0.030
} -result {{the top range margin is -23.88 mV at part, below 12 mV}\
    {the bottom range margin is 8.56 mV at part, below 12 mV}\
    {the DNL from gain is +0.536 LSB at part, above 0.5 LSB}}

# Worst rows, the worst first and last

set nominal {nominal 6.0e-3 0.013 0.0 0.021 0.021}
set cold {cold 6.0e-3 0.013 -0.04 0.019 0.021}
set hot {hot 6.0e-3 0.013 0.04 0.020 0.024}
set fast {fast 6.3e-3 0.013 0.03 0.021 0.021}

proc names {worst} {
    dict map {key value} $worst {lindex $value 1}
}

test window-worst-first {each worst row comes first in the list} -body {
    list [names [window::worst [list $cold $nominal]]] [names [window::worst [list $hot $nominal]]] \
        [names [window::worst [list $fast $nominal]]]
} -result {{top_mv cold bottom_mv nominal dnl_high nominal} {top_mv nominal bottom_mv hot dnl_high hot}\
    {top_mv nominal bottom_mv fast dnl_high fast}}

test window-worst-last {each worst row comes last in the list} -body {
    list [names [window::worst [list $nominal $cold]]] [names [window::worst [list $nominal $hot]]] \
        [names [window::worst [list $nominal $fast]]]
} -result {{top_mv cold bottom_mv nominal dnl_high nominal} {top_mv nominal bottom_mv hot dnl_high hot}\
    {top_mv nominal bottom_mv fast dnl_high fast}}

test window-worst-values {the worst of four rows with their values} -body {
    dict map {key value} [window::worst [list $nominal $cold $hot $fast]] {
        list [format %.2f [lindex $value 0]] [lindex $value 1]
    }
} -result {top_mv {19.84 cold} bottom_mv {14.74 hot} dnl_high {0.40 fast}}

test window-worst-low-v0-on-top {the low V0 sets the top margin and the high V0 the bottom} -body {
    rounded [dict map {key value} [window::worst [list {part 6.0e-3 0 0 0.019 0.024}]] {lindex $value 0}]
} -result {top_mv 35.40 bottom_mv 14.80 dnl_high 0.28}

# Rows that cannot be read

test window-empty {an empty list fails} -body {
    window::worst {}
} -returnCodes error -result "no rows for the window"

test window-field-missing {a row without its high V0 fails} -body {
    window::worst [list $nominal {cold 6.0e-3 0.013 -0.04 0.019}]
} -returnCodes error -result "the window row 'cold 6.0e-3 0.013 -0.04 0.019' has 5 fields, not the 6 of\
    {name W q d v0_low v0_high}"

test window-garbled {a garbled drift fails} -body {
    window::worst [list $nominal {cold 6.0e-3 0.013 -0.0.4 0.019 0.022}]
} -returnCodes error -result "the window row cold, d: '-0.0.4' is not a number"

test window-not-a-number {a NaN code width fails} -body {
    window::worst [list {cold NaN 0.013 -0.04 0.019 0.022}]
} -returnCodes error -result "the window row cold, W: 'NaN' is not a number"

test window-twice {a row name given twice fails} -body {
    window::worst [list $nominal $nominal]
} -returnCodes error -result "the window row nominal is given twice"

test window-negative-trim-error {a negative trim error fails} -body {
    window::worst [list {cold 6.0e-3 -0.013 -0.04 0.019 0.022}]
} -returnCodes error -result "the window row cold has a trim error of -0.013"

cleanupTests
