# Tests of the mirror's hand estimate and its comparison with signoff's measured sigma.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases mirror_sigma]
source [file join $root design mirror_sigma.tcl]

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-4 * abs($expected)}]
}

# The measured sigma in values_ok.csv.
set measured 0.7780606692639975

# Ratio of the measured sigma to the estimate

test mirror_sigma-ratio-inside-high {a measured sigma 1.49 times the estimate agrees} -body {
    lassign [mirror_sigma::compare [file join $cases values_ok.csv] [expr {$measured / 1.49}]] lines disagree
    list $disagree [string match "*ratio 1.49: agrees*" [lindex $lines 0]]
} -result {0 1}

test mirror_sigma-ratio-past-high {a measured sigma 1.51 times the estimate disagrees} -body {
    lassign [mirror_sigma::compare [file join $cases values_ok.csv] [expr {$measured / 1.51}]] lines disagree
    list $disagree [string match "*ratio 1.51: DISAGREES*" [lindex $lines 0]]
} -result {1 1}

test mirror_sigma-ratio-inside-low {a measured sigma 1/1.49 of the estimate agrees} -body {
    lassign [mirror_sigma::compare [file join $cases values_ok.csv] [expr {$measured * 1.49}]] lines disagree
    set disagree
} -result 0

test mirror_sigma-ratio-past-low {a measured sigma 1/1.51 of the estimate disagrees} -body {
    lassign [mirror_sigma::compare [file join $cases values_ok.csv] [expr {$measured * 1.51}]] lines disagree
    set disagree
} -result 1

test mirror_sigma-agrees-both-sides {the factor holds on both sides of the estimate} -body {
    list [mirror_sigma::agrees 1.0 1.49] [mirror_sigma::agrees 1.0 1.51] \
        [mirror_sigma::agrees 1.0 [expr {1 / 1.49}]] [mirror_sigma::agrees 1.0 [expr {1 / 1.51}]]
} -result {1 0 1 0}

test mirror_sigma-agrees-zero {a sigma of zero cannot be compared} -body {
    mirror_sigma::agrees 0.9 0
} -returnCodes error -match glob -result "a sigma must be positive*"

# Every row is judged, whichever comes first

test mirror_sigma-two-rows {the schematic row disagrees after an agreeing extracted row} -body {
    lassign [mirror_sigma::compare [file join $cases values_two_rows.csv] 1.0] lines disagree
    list $disagree [llength $lines]
} -result {1 2}

test mirror_sigma-two-rows-reversed {the schematic row disagrees before an agreeing extracted row} -body {
    lassign [mirror_sigma::compare [file join $cases values_two_rows_reversed.csv] 1.0] lines disagree
    list $disagree [llength $lines]
} -result {1 2}

# Missing and garbled figures

test mirror_sigma-read-ok {the row of a well-formed file is read} -body {
    mirror_sigma::read_measured [file join $cases values_ok.csv]
} -result [list [list "tt, sigma of 40 samples" schematic $measured]]

test mirror_sigma-missing-file {a missing file fails} -body {
    mirror_sigma::read_measured [file join $cases absent.csv]
} -returnCodes error -match glob -result "cannot read signoff's figures *absent.csv'"

test mirror_sigma-empty-file {an empty file fails} -body {
    mirror_sigma::read_measured [file join $cases values_empty.csv]
} -returnCodes error -match glob -result "*has no column 'row'"

test mirror_sigma-garbled-number {a garbled number fails} -body {
    mirror_sigma::read_measured [file join $cases values_garbled_number.csv]
} -returnCodes error -match glob -result "*line 2, the value of mirror_mismatch: '0.77.80606692639975' is not a number"

test mirror_sigma-nan {NaN is not a number} -body {
    mirror_sigma::read_measured [file join $cases values_nan.csv]
} -returnCodes error -match glob -result "*'NaN' is not a number"

test mirror_sigma-missing-row {a file without the mirror's row fails} -body {
    mirror_sigma::read_measured [file join $cases values_missing_row.csv]
} -returnCodes error -match glob -result "*: no row 'mirror_mismatch'"

test mirror_sigma-bad-header {a header without the column row fails} -body {
    mirror_sigma::read_measured [file join $cases values_bad_header.csv]
} -returnCodes error -match glob -result "*has no column 'row'"

test mirror_sigma-short-line {a line with a field missing fails} -body {
    mirror_sigma::read_measured [file join $cases values_short_line.csv]
} -returnCodes error -match glob -result "*line 2 has 4 fields, not 5*"

test mirror_sigma-not-sigma {a figure that is not a sigma of samples fails} -body {
    mirror_sigma::read_measured [file join $cases values_not_sigma.csv]
} -returnCodes error -match glob -result "*at 'tt', which is not a sigma of samples"

test mirror_sigma-wrong-unit {a figure in another unit fails} -body {
    mirror_sigma::read_measured [file join $cases values_wrong_unit.csv]
} -returnCodes error -match glob -result "*in 'ppm', not in %"

# Hand estimate against numbers calculated from the kit's models outside the script.
#
# nfet_01v8, w = 0.8 um and l = 9 um, selects nshort_model.33 (l 8 to 20.2 um, w 0.55 to 1 um). Its subcircuit
# multiplies the VT shift 3.356 mV AGAUSS / sqrt(w l) by three geometry factors:
#   3.356 mV / sqrt(7.2)           = 1.250707 mV
#   0.008 * 8 / 9 + 0.992          = 0.999111
#   0.035 * 7 / 0.8 + 0.965        = 1.271250
#   0.001 * 56 / 7.2 + 0.999       = 1.006778
#   finger sigma = 1.250707 * 0.999111 * 1.271250 * 1.006778 = 1.599315 mV
# With 4 fingers on each side and gm/I = 8.31 /V:
#   100 * 8.31 * 1.599315e-3 * sqrt(1/4 + 1/4) = 0.93977 %
# pfet_01v8 adds the mismatch term after its geometry factors, so w = 1.5 um and l = 9 um give
#   5.856 mV / sqrt(13.5) = 1.593801 mV

test mirror_sigma-nfet-finger {the nfet finger sigma read from the kit equals the hand value} -body {
    near [mirror_sigma::finger_sigma_vt [mirror_sigma::kit_folder] nfet_01v8 0.8 9] 1.599315e-3
} -result 1

test mirror_sigma-nfet-error {the error sigma equals the hand value} -body {
    near [mirror_sigma::sigma_pct 1.599315e-3 8.31 4 4] 0.93977
} -result 1

test mirror_sigma-pfet-finger {the pfet finger sigma read from the kit equals the hand value} -body {
    near [mirror_sigma::finger_sigma_vt [mirror_sigma::kit_folder] pfet_01v8 1.5 9] 1.593801e-3
} -result 1

test mirror_sigma-nokit {a kit folder that does not exist fails} -body {
    mirror_sigma::finger_sigma_vt [file join $cases nokit] nfet_01v8 0.8 9
} -returnCodes error -match glob -result "cannot read the kit's FET model file *nokit*"

test mirror_sigma-unknown-name {a delvto that names an unknown parameter fails} -body {
    mirror_sigma::finger_sigma_vt [file join $cases kit_unknown_name] nfet_01v8 0.8 9
} -returnCodes error -result "the kit's delvto of nfet_01v8 names 'sw_new_factor', which the estimate does not know"

# Inputs of the estimate

test mirror_sigma-bench-current {the input current is read from the bench} -body {
    near [mirror_sigma::bench_current [file join $root benches mirror_match.sp]] 2e-6
} -result 1

test mirror_sigma-bench-no-source {a bench without its input current source fails} -body {
    mirror_sigma::bench_current [file join $cases bench_no_source.sp]
} -returnCodes error -match glob -result "*expected one line 'Iin NODE NODE dc CURRENT', found 0"

test mirror_sigma-params-no-l {a parameter file without l fails} -body {
    mirror_sigma::read_params [file join $cases params_no_l.params]
} -returnCodes error -match glob -result "*: the key 'l' is missing"

test mirror_sigma-spice-numbers {SPICE numbers with scale suffixes} -body {
    lmap {text value} {2u 2e-6 1meg 1e6 25n 25e-9 1.5 1.5 3e-3 3e-3} {near [mirror_sigma::spice_number $text test] $value}
} -result {1 1 1 1 1}

test mirror_sigma-spice-garbled {a garbled SPICE number fails} -body {
    mirror_sigma::spice_number 2uu test
} -returnCodes error -result "test: '2uu' is not a number"

test mirror_sigma-gm-ngspice {gm/I of the 2 uA diode from a single-device ngspice run} -body {
    set gm [mirror_sigma::gm_over_i [mirror_sigma::kit_folder] nfet_01v8 0.8 9 4 2e-6 \
        [file join $root build tests mirror_sigma]]
    expr {abs($gm - 8.31) < 0.1}
} -result 1

test mirror_sigma-gm-parsed {gm/I is read from ngspice's output} -body {
    mirror_sigma::parse_gm_over_i "No. of Data Rows : 1\ngm_over_i = 8.307566e+00\n"
} -result 8.307566

test mirror_sigma-gm-garbled {ngspice output without a number fails} -body {
    mirror_sigma::parse_gm_over_i "Error: no such vector\ngm_over_i = nan\n"
} -returnCodes error -result "ngspice's gm_over_i: 'nan' is not a number"

test mirror_sigma-gm-missing {ngspice output without gm_over_i fails} -body {
    mirror_sigma::parse_gm_over_i "Error: could not find a valid modelname\n"
} -returnCodes error -match glob -result "ngspice printed no gm_over_i:*modelname"

cleanupTests
