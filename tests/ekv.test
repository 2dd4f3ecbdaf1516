# Tests of the EKV fit, its table, its equations and the second simulation.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ekv]
source [file join $root design ekv.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ekv-test-[pid]]
file delete -force $scratch
configure -tmpdir $scratch
file mkdir [file join $scratch runs]

# Known parameters for every synthetic sweep
proc known {device l temp} {
    dict create device $device l $l process tt temp $temp kappa 0.68 vt0 0.6 ith 1e-6 sigma 0.005 error_pct 0 \
        body {{0 0.68 0.6} {0.2 0.70 0.56} {0.4 0.715 0.525} {0.6 0.73 0.495} {0.8 0.74 0.465}}
}

# A log of sweeps computed from the known parameters, as ngspice prints them.
proc synthetic_log {} {
    set lines {}
    foreach temp $ekv::temperatures {
        foreach case [ekv::cases] {
            lassign $case vs drain
            lappend lines "SWEEP BEGIN $temp $vs $drain"
            for {set k 0} {$k < $ekv::gate_points} {incr k} {
                set vg [expr {$vs + $k * $ekv::gate_step}]
                set line "SWEEP [format %g $vg]"
                foreach device {nfet_01v8 pfet_01v8} {
                    foreach l $ekv::lengths {
                        append line " " [format %.6g [ekv::current [known $device $l $temp] 4 $l $vg $vs \
                            [expr {$vs + $drain}]]]
                    }
                }
                lappend lines $line
            }
            lappend lines "SWEEP END"
        }
    }
    return [join $lines \n]
}
set log [synthetic_log]

# The log with line NUMBER (from 1) replaced by TEXT, or dropped when TEXT is empty.
proc edited {number text} {
    set lines [split $::log \n]
    if {$text eq ""} {
        return [join [lreplace $lines $number-1 $number-1] \n]
    }
    return [join [lreplace $lines $number-1 $number-1 $text] \n]
}

proc sweeps_of {parsed device l temp} {
    dict create 0.9 [dict get $parsed [list $temp 0 0.9 $device $l]] 0.1 [dict get $parsed [list $temp 0 0.1 $device $l]]
}

# The grounded fit of the synthetic nfet l=2 at 27 C with the body fit at VS, and the raised sweep.
proc body_fit {parsed vs} {
    set point [ekv::fit_sweeps [sweeps_of $parsed nfet_01v8 2 27] 2 27]
    dict set point body [list [list 0 [dict get $point kappa] [dict get $point vt0]]]
    set pairs [dict get $parsed [list 27 $vs 0.9 nfet_01v8 2]]
    list $point $pairs
}

# Fit

test ekv-fit-recovers {a fit of synthetic sweeps gives back the known parameters with no error} -body {
    set parsed [ekv::parse synthetic $log]
    set fitted [ekv::fit_sweeps [sweeps_of $parsed nfet_01v8 2 27] 2 27]
    list [format %.4f [dict get $fitted kappa]] [format %.4f [dict get $fitted vt0]] \
        [format %.4e [dict get $fitted ith]] [format %.4f [dict get $fitted sigma]] \
        [expr {[dict get $fitted error_pct] < 0.01}] [dict get $fitted floor]
} -result {0.6800 0.6000 1.0000e-06 0.0050 1 0.0}

test ekv-body-recovers {a fit of synthetic raised sweeps gives back the known kappa and VT0 at each source} -body {
    set parsed [ekv::parse synthetic $log]
    lassign [body_fit $parsed 0] point
    foreach vs {0.2 0.4 0.6 0.8} {
        set point [ekv::fit_body $point [dict get $parsed [list 27 $vs 0.9 nfet_01v8 2]] $vs 0.9]
    }
    list [lmap entry [dict get $point body] {lmap value $entry {format %.4f $value}}] \
        [expr {[dict get $point error_pct] < 0.01}]
} -result {{{0.0000 0.6800 0.6000} {0.2000 0.7000 0.5600} {0.4000 0.7150 0.5250} {0.6000 0.7300 0.4950}\
    {0.8000 0.7400 0.4650}} 1}

test ekv-body-planted-error {a raised sweep point 30 % high sets the point's error} -body {
    lassign [body_fit [ekv::parse synthetic $log] 0.4] point pairs
    # at 0.885 V from the bulk the raised nfet runs at an inversion coefficient of about 0.005
    lset pairs 97 1 [expr {1.3 * [lindex $pairs 97 1]}]
    set fitted [ekv::fit_body $point $pairs 0.4 0.9]
    list [expr {[dict get $fitted error_pct] > 20}] [expr {[dict get $point error_pct] < 0.01}]
} -result {1 1}

test ekv-body-grounded-worse {a grounded error above the raised one stays the point's error} -body {
    lassign [body_fit [ekv::parse synthetic $log] 0.4] point pairs
    dict set point error_pct 30.0
    format %.2f [dict get [ekv::fit_body $point $pairs 0.4 0.9] error_pct]
} -result 30.00

test ekv-body-raised-worse {a raised error above the grounded one becomes the point's error} -body {
    lassign [body_fit [ekv::parse synthetic $log] 0.4] point pairs
    dict set point error_pct 0.5
    set planted [lreplace $pairs 97 97 [list [lindex $pairs 97 0] [expr {1.3 * [lindex $pairs 97 1]}]]]
    expr {[dict get [ekv::fit_body $point $planted 0.4 0.9] error_pct] > 20}
} -result 1

test ekv-fit-planted-error {a sweep point 30 % high in the subthreshold range sets the error and fails the fit} -body {
    set parsed [ekv::parse synthetic $log]
    set sweeps [sweeps_of $parsed nfet_01v8 2 27]
    # at 0.4 V the known nfet l=2 runs at an inversion coefficient of 0.006
    set pairs [dict get $sweeps 0.9]
    lset pairs 80 1 [expr {1.3 * [lindex $pairs 80 1]}]
    dict set sweeps 0.9 $pairs
    set fitted [ekv::fit_sweeps $sweeps 2 27]
    set row [ekv::format_row nfet_01v8 2 tt 27 $fitted]
    list [expr {[dict get $fitted error_pct] > 20}] [catch {ekv::require_tolerance [list $row]}]
} -result {1 1}

test ekv-moderate-point {the moderate-inversion point of a synthetic sweep lies at its specific current} -body {
    set pairs [dict get [ekv::parse synthetic $log] {27 0 0.9 pfet_01v8 1}]
    lassign [ekv::moderate_point $pairs] vg id
    set ratio [expr {$id / (1e-6 * 4 / 1)}]
    expr {$ratio > 0.9 && $ratio < 1.1}
} -result 1

test ekv-moderate-point-weak-only {a sweep that stays in weak inversion has no moderate-inversion point} -body {
    set pairs [dict get [ekv::parse synthetic $log] {27 0 0.9 pfet_01v8 1}]
    ekv::moderate_point [lrange $pairs 0 100]
} -returnCodes error -result "the sweep does not pass through moderate inversion"

test ekv-anchored-recovers {the anchored fit of synthetic pFET sweeps gives back the known parameters} -body {
    set fitted [ekv::fit_anchored [sweeps_of [ekv::parse synthetic $log] pfet_01v8 1 27] 1 27]
    list [format %.3f [dict get $fitted kappa]] [format %.3f [dict get $fitted vt0]] \
        [expr {abs([dict get $fitted ith] / 1e-6 - 1) < 0.1}] [expr {[dict get $fitted error_pct] < 5}]
} -match regexp -result {^0\.6[6-9][0-9] 0\.(59|60|61)[0-9] 1 1$}

test ekv-anchored-planted-error {a pFET sweep point 30 % high leaves at least half of it in the minimax error} -body {
    set sweeps [sweeps_of [ekv::parse synthetic $log] pfet_01v8 1 27]
    # at 0.4 V the known pfet l=1 runs at an inversion coefficient of 0.006
    set pairs [dict get $sweeps 0.9]
    lset pairs 80 1 [expr {1.3 * [lindex $pairs 80 1]}]
    dict set sweeps 0.9 $pairs
    # the minimax fit splits ln 1.3 between the planted point and its neighbours, 14 % each way
    expr {[dict get [ekv::fit_anchored $sweeps 1 27] error_pct] > 13}
} -result 1

test ekv-minimax-worst {the minimax fit of a constant moves to the middle of the two extremes in either order} -body {
    proc constant {parameters samples ut} {
        lmap sample $samples {list [expr {[lindex $parameters 0] - $sample}] 1.0}
    }
    list [format %.3f [lindex [ekv::minimax constant {0.0} {0.0 0.1 0.2 1.0} 1]]] \
        [format %.3f [lindex [ekv::minimax constant {0.0} {1.0 0.2 0.1 0.0} 1]]]
} -result {0.500 0.500}

test ekv-tolerance-at {errors exactly at each device's tolerance pass} -body {
    ekv::require_tolerance {
        "nfet_01v8 2 tt 27 0.68 0.6 1e-6 0.005 8.00" "pfet_01v8 1 tt 27 0.56 0.99 2e-7 0.002 25.00"
    }
} -result {}

test ekv-tolerance-nfet-past {an nfet error just past its tolerance fails} -body {
    ekv::require_tolerance {
        "pfet_01v8 1 tt 27 0.56 0.99 2e-7 0.002 25.00" "nfet_01v8 2 ss 125 0.68 0.6 1e-6 0.005 8.01"
    }
} -returnCodes error -result "1 points fit worse than their tolerance (8.0 % for nfet_01v8, 25.0 % for pfet_01v8):\nnfet_01v8 2 ss 125 0.68 0.6\
    1e-6 0.005 8.01"

test ekv-tolerance-pfet-past {a pfet error just past its tolerance fails} -body {
    ekv::require_tolerance {"pfet_01v8 1 ff -40 0.56 0.99 2e-7 0.002 25.01"}
} -returnCodes error -match glob -result "1 points fit worse than their tolerance*pfet_01v8 1 ff -40*"

test ekv-tolerance-body-row {the error of a row with body columns is read from its ninth field} -body {
    ekv::require_tolerance {"nfet_01v8 2 tt 27 0.68 0.6 1e-6 0.005 8.01 0.70 0.56 0.71 0.52 0.72 0.49 0.73 0.46"}
} -returnCodes error -match glob -result "1 points fit worse than their tolerance*nfet_01v8 2 tt 27*"

test ekv-tolerance-unknown-device {a device without a tolerance fails} -body {
    ekv::require_tolerance {"nokit_01v8 1 tt 27 0.56 0.99 2e-7 0.002 1.00"}
} -returnCodes error -result "no fit tolerance for nokit_01v8"

test ekv-worst-first {the worst error is picked when it comes first} -body {
    ekv::describe_worst {"pfet_01v8 1 ss -40 0 0 0 0 9.50" "nfet_01v8 2 tt 27 0 0 0 0 3.20"
        "nfet_01v8 4 ff 125 0 0 0 0 9.49"}
} -result "worst fit error 9.50 % at pfet_01v8 l=1 um, ss, -40 C"

test ekv-worst-last {the worst error is picked when it comes last} -body {
    ekv::describe_worst {"nfet_01v8 4 ff 125 0 0 0 0 9.49" "nfet_01v8 2 tt 27 0 0 0 0 3.20"
        "pfet_01v8 1 ss -40 0 0 0 0 9.50"}
} -result "worst fit error 9.50 % at pfet_01v8 l=1 um, ss, -40 C"

# Reading the log

test ekv-parse-ok {a whole log gives every sweep at every gate step, the gate from the bulk} -body {
    set parsed [ekv::parse synthetic $log]
    list [dict size $parsed] [llength [dict get $parsed {125 0 0.1 pfet_01v8 8}]] \
        [lindex [dict get $parsed {-40 0 0.9 nfet_01v8 0.5}] 100 0] \
        [lindex [dict get $parsed {27 0.6 0.9 pfet_01v8 2}] 100 0]
} -result {180 361 0.5 1.1}

test ekv-parse-raised-low-drain {a raised sweep at the low drain was not asked for and fails} -body {
    ekv::parse tt [edited 1 "SWEEP BEGIN -40 0.2 0.1"]
} -returnCodes error -result "tt: line 1 begins a sweep at -40 C, source 0.2 V and drain 0.1 V, which was not asked for"

test ekv-parse-raised-gate {a raised sweep whose gate does not start at its source fails} -body {
    set lines [split $log \n]
    set first [lsearch -exact $lines "SWEEP BEGIN -40 0.4 0.9"]
    lset lines $first+1 [regsub {^SWEEP 0.4 } [lindex $lines $first+1] {SWEEP 0 }]
    ekv::parse tt [join $lines \n]
} -returnCodes error -match regexp -result {^tt: line [0-9]+ is at a gate of 0.0 V, where the sweep expects 0.4 V$}

test ekv-deck-twins {the sweep deck subtracts each device's junction twin at every source} -body {
    set deck [ekv::sweep_deck tt]
    list [regexp -all {let n[0-9] = i\(vsn[0-9]\)\[k\] - i\(vtsn[0-9]\)\[k\]} $deck] \
        [regexp -all {let p[0-9] = i\(vsp[0-9]\)\[k\] - i\(vtsp[0-9]\)\[k\]} $deck] \
        [regexp -all -line {^ alter vtdp4 0.8$} $deck] [regexp -all -line {^ alter vdrainn 1.7$} $deck]
} -result {30 30 1 1}

test ekv-log-missing {a missing log fails} -body {
    ekv::read_logs [dict create tt [file join $scratch no_such.log]]
} -returnCodes error -match glob -result "cannot read the ngspice log of tt '*no_such.log'"

test ekv-parse-garbled-number {a garbled current in a sweep line fails} -body {
    ekv::parse tt [edited 3 "SWEEP 0.005 1.2E-13 1.2.3E-13 1E-13 1E-13 1E-13 1E-13 1E-13 1E-13 1E-13 1E-13"]
} -returnCodes error -result "tt: line 3: '1.2.3E-13' is not a number"

test ekv-parse-run-together {two sweep lines run together fail} -body {
    set lines [split $log \n]
    ekv::parse tt [edited 3 "[lindex $lines 2][lindex $lines 3]"]
} -returnCodes error -match glob -result "tt: line 3 cannot be read: 'SWEEP 0.005 *SWEEP 0.01 *'"

test ekv-parse-stray-line {a line inside a sweep that is not a sweep line fails} -body {
    ekv::parse tt [edited 3 "Warning: singular matrix"]
} -returnCodes error -result "tt: line 3 inside a sweep cannot be read: 'Warning: singular matrix'"

test ekv-parse-missing-point {a sweep with a gate step missing fails} -body {
    ekv::parse tt [edited 3 ""]
} -returnCodes error -result "tt: line 3 is at a gate of 0.01 V, where the sweep expects 0.005 V"

test ekv-parse-missing-last-point {a sweep that ends a point early fails} -body {
    ekv::parse tt [edited 362 ""]
} -returnCodes error -result "tt: the sweep at -40 C, source 0 V and drain 0.9 V has 360 points, not 361"

test ekv-parse-missing-sweep {a log without one of its sweeps fails} -body {
    set lines [split $log \n]
    ekv::parse tt [join [lrange $lines 0 end-363] \n]
} -returnCodes error -result "tt: no sweep at 125 C, source 0.8 V and drain 0.9 V"

test ekv-parse-error-line {an error line in the log fails} -body {
    ekv::parse tt "$log\nError: no such vector vsn0#branch"
} -returnCodes error -result "tt: ngspice reported 'Error: no such vector vsn0#branch'"

# The table

test ekv-load-committed {the committed table has every point} -body {
    set table [ekv::load]
    set count 0
    foreach device $ekv::devices {
        foreach l $ekv::lengths {
            foreach process $ekv::processes {
                foreach temp $ekv::temperatures {
                    ekv::point $table $device $l $process $temp
                    incr count
                }
            }
        }
    }
    list $count [dict size $table] [llength [dict get [ekv::point $table pfet_01v8 8 fs 125] body]]
} -result {150 150 5}

test ekv-point-keys {a point gives its fitted values under the names of the API} -body {
    set point [ekv::point [ekv::load [file join $cases two_points.txt]] nfet_01v8 2.0 tt 27.0]
    lmap key {kappa vt0 ith sigma error_pct temp} {dict get $point $key}
} -result {0.6813 0.6055 1.0476e-6 0.0055 3.43 27}

test ekv-point-body {a point with body columns gives kappa and VT0 at every fitted source} -body {
    set point [ekv::point [ekv::load [file join $cases body_points.txt]] nfet_01v8 2 tt 27]
    list [dict get $point error_pct] [dict get $point body]
} -result {3.43 {{0 0.6813 0.6055} {0.2 0.7012 0.5669} {0.4 0.7148 0.5353} {0.6 0.7255 0.5074} {0.8 0.7343 0.4816}}}

test ekv-point-no-body {a point without body columns has one kappa and VT0 for every source} -body {
    set point [ekv::point [ekv::load [file join $cases two_points.txt]] nfet_01v8 2 tt 27]
    list [dict get $point body] [ekv::at_source $point 0.5]
} -result {{{0 0.6813 0.6055}} {0.6813 0.6055 0.0 0.0}}

test ekv-load-body-short {a row with a body column missing fails} -body {
    ekv::load [file join $cases body_short_row.txt]
} -returnCodes error -match glob -result "*body_short_row.txt: line 2 has 16 fields, not 9 or 17: *"

test ekv-load-body-garbled {a garbled body column fails} -body {
    ekv::load [file join $cases body_garbled.txt]
} -returnCodes error -match glob -result "*body_garbled.txt: line 2, vt0_0.6: '0.50.74' is not a number"

test ekv-point-unknown-device {a device that the kit lacks is not in the table} -body {
    ekv::point [ekv::load [file join $cases two_points.txt]] nokit_01v8 2 tt 27
} -returnCodes error -result "the EKV table has no point for nokit_01v8 at l=2 um, tt, 27 C"

test ekv-point-unknown-length {a length that was not fitted is not in the table} -body {
    ekv::point [ekv::load [file join $cases two_points.txt]] nfet_01v8 3 tt 27
} -returnCodes error -result "the EKV table has no point for nfet_01v8 at l=3 um, tt, 27 C"

test ekv-current-other-length {a point is not used at a length it was not fitted at} -body {
    ekv::current [ekv::point [ekv::load [file join $cases two_points.txt]] nfet_01v8 2 tt 27] 4 1 0.5 0 0.9
} -returnCodes error -result "the EKV point of nfet_01v8 is fitted at l=2.0 um, not at l=1 um"

test ekv-load-first-line {a table without the generated first line fails} -body {
    ekv::load [file join $cases wrong_first_line.txt]
} -returnCodes error -match glob -result "*wrong_first_line.txt: the first line is not*"

test ekv-load-garbled {a garbled number in the table fails} -body {
    ekv::load [file join $cases garbled_table.txt]
} -returnCodes error -match glob -result "*garbled_table.txt: line 2, vt0: '0.60.55' is not a number"

test ekv-load-short-row {a row without its error fails} -body {
    ekv::load [file join $cases short_row.txt]
} -returnCodes error -match glob -result "*short_row.txt: line 2 has 8 fields, not 9 or 17: *"

test ekv-load-missing {a missing table fails} -body {
    ekv::load [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result "cannot read the EKV table *no_such_table.txt'"

# The equations

test ekv-gate-inverts-current {ekv::gate returns the gate at which ekv::current gives the current} -body {
    set table [ekv::load [file join $cases two_points.txt]]
    set worst 0.0
    foreach {device l} {nfet_01v8 2 pfet_01v8 1} {
        set point [ekv::point $table $device $l tt 27]
        foreach {vg vs vd} {0.3 0 0.9 0.55 0 0.05 0.8 0.2 1.1 1.2 0 0.9 0.5 0.3 0.1} {
            set id [ekv::current $point 7 $l $vg $vs $vd]
            set worst [expr {max($worst, abs([ekv::gate $point 7 $l $id $vs $vd] - $vg))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test ekv-interpolation-at-sources {at each fitted source the fitted kappa and VT0 are used} -body {
    set point [ekv::point [ekv::load [file join $cases body_points.txt]] pfet_01v8 1 tt 27]
    lmap vs {0 0.2 0.4 0.6 0.8} {lrange [ekv::at_source $point $vs] 0 1}
} -result {{0.5645 0.993} {0.5755 0.8969} {0.5776 0.7993} {0.5796 0.7} {0.5813 0.5992}}

test ekv-interpolation-between {between fitted sources kappa and VT0 are linear in vs, with the segment's slopes} -body {
    set point [ekv::point [ekv::load [file join $cases body_points.txt]] nfet_01v8 2 tt 27]
    lmap value [ekv::at_source $point 0.45] {format %.6f $value}
} -result {0.717475 0.528325 0.053500 -0.139500}

test ekv-interpolation-outside {outside 0 to 0.8 V kappa and VT0 hold their end values} -body {
    set point [ekv::point [ekv::load [file join $cases body_points.txt]] nfet_01v8 2 tt 27]
    list [ekv::at_source $point -0.1] [ekv::at_source $point 0.95]
} -result {{0.6813 0.6055 0.0 0.0} {0.7343 0.4816 0.0 0.0}}

test ekv-current-body {the current at a raised source uses the interpolated kappa and VT0} -body {
    set point [ekv::point [ekv::load [file join $cases body_points.txt]] nfet_01v8 2 tt 27]
    set flat [dict merge $point [dict create kappa 0.717475 vt0 0.528325 body {}]]
    set ratio [expr {[ekv::current $point 4 2 0.9 0.45 1.35] / [ekv::current $flat 4 2 0.9 0.45 1.35]}]
    expr {abs($ratio - 1.0) < 1e-4}
} -result 1

test ekv-gate-inverts-body {ekv::gate inverts ekv::current at and between the fitted sources} -body {
    set table [ekv::load [file join $cases body_points.txt]]
    set worst 0.0
    foreach {device l} {nfet_01v8 2 pfet_01v8 1} {
        set point [ekv::point $table $device $l tt 27]
        foreach {vg vs vd} {0.7 0.2 1.1 0.95 0.45 1.35 1.3 0.8 1.7 1.2 0.6 0.7} {
            set id [ekv::current $point 7 $l $vg $vs $vd]
            set worst [expr {max($worst, abs([ekv::gate $point 7 $l $id $vs $vd] - $vg))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test ekv-gms-body {gm and gms with body data agree with differences of ekv::current inside a segment} -body {
    set point [ekv::point [ekv::load [file join $cases body_points.txt]] pfet_01v8 1 tt 27]
    set id 2e-8
    set vs 0.5
    set vd 1.4
    set vg [ekv::gate $point 4 1 $id $vs $vd]
    set h 1e-5
    set gm [expr {([ekv::current $point 4 1 [expr {$vg + $h}] $vs $vd]
        - [ekv::current $point 4 1 [expr {$vg - $h}] $vs $vd]) / (2 * $h)}]
    set gms [expr {([ekv::current $point 4 1 $vg [expr {$vs + $h}] $vd]
        - [ekv::current $point 4 1 $vg [expr {$vs - $h}] $vd]) / (2 * $h)}]
    list [expr {abs([ekv::gm $point 4 1 $id $vs $vd] / $gm - 1) < 1e-5}] \
        [expr {abs([ekv::gms $point 4 1 $id $vs $vd] / $gms - 1) < 1e-5}]
} -result {1 1}

test ekv-gate-wrong-direction {a current against the drain-source voltage has no gate} -body {
    ekv::gate [ekv::point [ekv::load [file join $cases two_points.txt]] nfet_01v8 2 tt 27] 4 2 1e-8 0.5 0.1
} -returnCodes error -result "a current of 1e-8 A cannot flow from a drain at 0.1 V to a source at 0.5 V"

test ekv-gm-weak-inversion {deep in weak inversion gm is kappa Id / UT and gms is -Id / UT} -body {
    set point [ekv::point [ekv::load [file join $cases two_points.txt]] nfet_01v8 2 tt 27]
    set id 1e-14
    list [format %.4f [expr {[ekv::gm $point 4 2 $id 0 0.9] * [ekv::ut 27] / $id}]] \
        [format %.4f [expr {[ekv::gms $point 4 2 $id 0 0.9] * [ekv::ut 27] / $id}]] \
        [format %.3f [ekv::ic $point 4 2 [expr {2 * 1.0476e-06}]]]
} -result {0.6813 -1.0000 1.000}

test ekv-ut {UT at 27 C} -body {
    format %.6f [ekv::ut 27]
} -result 0.025865

# The second simulation

test ekv-width-grounded {the table gives a 10 um two-finger device's current with the source at the bulk} -body {
    lassign [ekv::width_check [ekv::load] [file join $scratch runs] grounded] lines passed
    list $passed [lindex $lines end]
} -match glob -result {1 {worst ratio * within 15 %}}

test ekv-width-raised {the table gives a 10 um two-finger device's current with the source 0.2 and 0.5 V up} -body {
    lassign [ekv::width_check [ekv::load] [file join $scratch runs] raised] lines passed
    list $passed [lindex $lines end]
} -match glob -result {1 {worst ratio * within 15 %}}

test ekv-width-twice-ith {a table with Ith doubled fails the second simulation} -body {
    set table [dict map {key point} [ekv::load] {dict set point ith [expr {2 * [dict get $point ith]}]}]
    lassign [ekv::width_check $table [file join $scratch runs] grounded] lines passed
    list $passed [lindex $lines end]
} -match glob -result {0 {worst ratio 2.* OUTSIDE 15 %}}

test ekv-width-reverse-sign {equation (1) with the reverse term's sign swapped fails the second simulation} -body {
    set project [file join $scratch reverse_sign]
    file mkdir $project
    file copy [file join $root design] $project
    exec patch -s -p1 -d $project -i [file join $root tests faults ekv_reverse_sign.patch]
    set child [interp create]
    $child eval [list source [file join $project design ekv.tcl]]
    set result [$child eval [list ekv::width_check [$child eval ekv::load] [file join $scratch runs] grounded]]
    interp delete $child
    lassign $result lines passed
    list $passed [lindex $lines end]
} -match glob -result {0 {worst ratio 1.* vd 0.05 V *), OUTSIDE 15 %}}

test ekv-width-garbled {a garbled current in the second simulation's log fails} -body {
    ekv::width_currents width "CURRENT nfet_01v8 0 1.2.3e-8" {nfet_01v8 {{0 0.9 0.4}}}
} -returnCodes error -result "width: line 1: '1.2.3e-8' is not a number"

test ekv-width-missing {a missing current in the second simulation's log fails} -body {
    ekv::width_currents width "CURRENT nfet_01v8 0 1.2e-8" {nfet_01v8 {{0 0.9 0.4} {0 0.9 0.45}}}
} -returnCodes error -result "width: 1 currents of nfet_01v8, not 2"

file delete -force $scratch
cleanupTests
