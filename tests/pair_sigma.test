# Tests of the pair's hand estimate, its comparison with signoff's measured sigma, and the bench's sense and scale.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pair_sigma]
source [file join $root design pair_sigma.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# The measured sigma in values_ok.csv.
set measured 1.25

# Ratio of the measured sigma to the estimate

test pair_sigma-ratio-inside-high {a measured sigma 1.49 times the estimate agrees} -body {
    lassign [pair_sigma::compare [file join $cases values_ok.csv] [expr {$measured / 1.49}]] lines disagree
    list $disagree [string match "*1.250 mV on the layout*ratio 1.49: agrees*" [lindex $lines 0]]
} -result {0 1}

test pair_sigma-ratio-past-high {a measured sigma 1.51 times the estimate disagrees} -body {
    lassign [pair_sigma::compare [file join $cases values_ok.csv] [expr {$measured / 1.51}]] lines disagree
    list $disagree [string match "*ratio 1.51: DISAGREES*" [lindex $lines 0]]
} -result {1 1}

test pair_sigma-ratio-inside-low {a measured sigma 1/1.49 of the estimate agrees} -body {
    lassign [pair_sigma::compare [file join $cases values_ok.csv] [expr {$measured * 1.49}]] lines disagree
    list $disagree [string match "*ratio 0.67: agrees*" [lindex $lines 0]]
} -result {0 1}

test pair_sigma-ratio-past-low {a measured sigma 1/1.51 of the estimate disagrees} -body {
    lassign [pair_sigma::compare [file join $cases values_ok.csv] [expr {$measured * 1.51}]] lines disagree
    list $disagree [string match "*ratio 0.66: DISAGREES*" [lindex $lines 0]]
} -result {1 1}

# Every line of the row is judged, whichever comes first

test pair_sigma-two-rows {the schematic line disagrees after an agreeing layout line} -body {
    lassign [pair_sigma::compare [file join $cases values_two_rows.csv] 1.3] lines disagree
    list $disagree [llength $lines] [string match "*on the schematic*DISAGREES*" [lindex $lines 1]]
} -result {1 2 1}

test pair_sigma-two-rows-reversed {the schematic line disagrees before an agreeing layout line} -body {
    lassign [pair_sigma::compare [file join $cases values_two_rows_reversed.csv] 1.3] lines disagree
    list $disagree [llength $lines] [string match "*on the schematic*DISAGREES*" [lindex $lines 0]]
} -result {1 2 1}

# Missing and garbled figures

test pair_sigma-read-ok {the row of a well-formed file is read} -body {
    pair_sigma::read_measured [file join $cases values_ok.csv]
} -result [list [list "tt, sigma of 40 samples" layout 1.25]]

test pair_sigma-missing-file {a missing file fails} -body {
    pair_sigma::read_measured [file join $cases absent.csv]
} -returnCodes error -match glob -result "cannot read signoff's figures *absent.csv'"

test pair_sigma-empty-file {an empty file fails} -body {
    pair_sigma::read_measured [file join $cases values_empty.csv]
} -returnCodes error -match glob -result "*has no column 'row'"

test pair_sigma-garbled-number {a garbled number fails} -body {
    pair_sigma::read_measured [file join $cases values_garbled_number.csv]
} -returnCodes error -match glob -result "*line 2, the value of pair_offset: '1.2.5' is not a number"

test pair_sigma-missing-row {a file without the pair's row fails} -body {
    pair_sigma::read_measured [file join $cases values_missing_row.csv]
} -returnCodes error -match glob -result "*: no row 'pair_offset'"

test pair_sigma-wrong-unit {the pair's row in % fails} -body {
    pair_sigma::read_measured [file join $cases values_wrong_unit.csv]
} -returnCodes error -match glob -result "*gives pair_offset in '%', not in mV"

# Hand estimate against numbers calculated from the kit's models outside the script.
#
# nfet_01v8 with w = 2 um and l = 2 um. Its subcircuit multiplies the VT shift 3.356 mV AGAUSS / sqrt(w l)
# by three geometry factors:
#   3.356 mV / sqrt(4)             = 1.678 mV
#   0.008 * 8 / 2 + 0.992          = 1.024
#   0.035 * 7 / 2 + 0.965          = 1.0875
#   0.001 * 56 / 4 + 0.999         = 1.013
#   finger sigma = 1.678 * 1.024 * 1.0875 * 1.013 = 1.892913 mV
# With 4 fingers a side: 1.892913 * sqrt(1/4 + 1/4) = 1.338493 mV

test pair_sigma-finger {the nfet finger sigma read from the kit equals the hand value} -body {
    near [pair_sigma::finger_sigma_vt [pair_sigma::kit_folder] nfet_01v8 2.0 2.0] 1.892913e-3 1e-5
} -result 1

test pair_sigma-offset {the offset sigma equals the hand value} -body {
    near [pair_sigma::sigma_mv 1.892913e-3 4 4] 1.338493 1e-5
} -result 1

test pair_sigma-random-outside-delvto {a kit that draws a random mobility beside delvto fails} -body {
    pair_sigma::finger_sigma_vt [file join $cases kit_random_mobility] nfet_01v8 2.0 2.0
} -returnCodes error \
    -result "the kit's nfet_01v8 draws a random value in 'mulu0', outside delvto, which the estimate does not model"

test pair_sigma-params-cell {the cell's parameters are read through the pair generator} -body {
    set parameters [pair_sigma::read_params [file join $root primitives npair_w8_l2.params]]
    lmap key {device w l fingers shared} {dict get $parameters $key}
} -result {nfet_01v8 2.0 2.0 4 source}

test pair_sigma-params-mirror {a mirror's parameter file fails} -body {
    pair_sigma::read_params [file join $cases params_mirror.params]
} -returnCodes error -match glob -result "*: the estimate is for a cell of the pair generator"

# Reading the planted run's log

test pair_sigma-parse-ok {the offset is read from ngspice's output} -body {
    pair_sigma::parse_offset "No. of Data Rows : 1\noffset_mv = -2.999870e+00\n"
} -result -2.99987

test pair_sigma-parse-missing {output without offset_mv fails} -body {
    pair_sigma::parse_offset "No. of Data Rows : 1\n"
} -returnCodes error -match glob -result "ngspice printed 0 offset_mv lines, not one:*"

test pair_sigma-parse-twice {two offset_mv lines fail, in either order of size} -body {
    list [catch {pair_sigma::parse_offset "offset_mv = 1.0\noffset_mv = 2.0\n"} first] \
        [catch {pair_sigma::parse_offset "offset_mv = 2.0\noffset_mv = 1.0\n"} second] \
        [string match "ngspice printed 2 offset_mv lines*" $first] [string match "ngspice printed 2*" $second]
} -result {1 1 1 1}

test pair_sigma-parse-garbled {a garbled number fails} -body {
    pair_sigma::parse_offset "offset_mv = 2.9.99\n"
} -returnCodes error -result "ngspice's offset_mv: '2.9.99' is not a number"

test pair_sigma-log-error-line {an error line in ngspice's log fails even beside a figure} -body {
    mismatch::check_log "Error: no such vector offset\noffset_mv = 0.0\n"
} -returnCodes error -result "ngspice reported 'Error: no such vector offset'"

test pair_sigma-run-control-error {a deck whose control section errs fails, though ngspice exits 0} -body {
    set folder [file join $root build tests ngspice_error]
    list [catch {mismatch::run_ngspice $folder broken \
        "* broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = nosuchvector\nprint x\n.endc\n.end"} message] \
        [string match "ngspice reported 'Error: *nosuchvector*" $message] \
        [string match "*set num_threads=1*" [mismatch::read_text [file join $folder .spiceinit] "the spinit"]]
} -result {1 1 1}

# Planting an offset in the bench

test pair_sigma-plant-text {the planted source sits between the bench's gate net and the cell's GB pin} -body {
    set text [pair_sigma::planted_deck "title\nXdut da db ga gb tail 0 npair_w8_l2\n.end\n" GB 3]
    lrange [split $text \n] 1 2
} -result {{Xdut da db ga planted tail 0 npair_w8_l2} {Vplanted planted gb dc 3m}}

test pair_sigma-plant-no-pair {a bench without the pair fails} -body {
    pair_sigma::planted_deck [pair_sigma::read_text [file join $cases bench_no_pair.sp] bench] GA 3
} -returnCodes error -result "the bench has 0 instances of npair_w8_l2, not one"

test pair_sigma-plant-two-pairs {a bench with the pair twice fails} -body {
    pair_sigma::planted_deck [pair_sigma::read_text [file join $cases bench_two_pairs.sp] bench] GA 3
} -returnCodes error -result "the bench has 2 instances of npair_w8_l2, not one"

test pair_sigma-plant-wrong-pin {a planted offset at a drain fails} -body {
    pair_sigma::planted_deck "title\nXdut da db ga gb tail 0 npair_w8_l2\n" DA 3
} -returnCodes error -result "a planted offset goes in series with GA or GB, not 'DA'"

# The bench's sense and scale: a source in series with one gate of the mismatch-free schematic, read back by
# the bench. A positive source at GA makes A the stronger device, which the bench reads as a positive offset.
set runs [file join $root build tests pair_sigma]

test pair_sigma-planted-ga {3 mV planted at GA reads +3 mV within 2 %} -body {
    near [pair_sigma::run_planted GA 3 [file join $runs ga]] 3.0 0.02
} -result 1

test pair_sigma-planted-gb {3 mV planted at GB reads -3 mV within 2 %} -body {
    near [pair_sigma::run_planted GB 3 [file join $runs gb]] -3.0 0.02
} -result 1

test pair_sigma-planted-large {-20 mV planted at GA reads -20 mV within 2 %} -body {
    near [pair_sigma::run_planted GA -20 [file join $runs large]] -20.0 0.02
} -result 1

cleanupTests
