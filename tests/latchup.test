# run: magic
# Latch-up: tap stripes in wide pairs and mirrors, and the bound on the ring's tap pitch.
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung
drc style drc(full)

set cases [file join $root tests cases latchup]
proc case_plan {name} {
    set path [file join $::cases $name.params]
    return [tunrung::plan [tunrung::params::read_file $path] $path]
}
proc drc_of {plan} {
    tunrung::draw::paint_cell $plan
    return [tunrung::draw::drc_errors]
}
proc rules_of {lines} {
    lsort -unique [lmap line $lines {regsub {^\d+ x .*\((\S+)\), first at .*$} $line {\1}}]
}

# Magic's full DRC finds nothing at the sweep's edges and in the cases that need taps of each kind; the sets
# of the latch-up report, h08 and h09 among them, run in tests/layout.test
foreach name {
    pair_two_rows_w12 pair_two_rows_w14
    mirror_one_row_w24 mirror_one_row_w26 mirror_one_row_w28 mirror_two_rows_w12 mirror_two_rows_w14
    pair_one_row_edge_in pair_one_row_edge_past pair_two_rows_edge_in pair_two_rows_edge_past
    mirror_one_row_edge_in mirror_one_row_edge_past mirror_two_rows_edge_in mirror_two_rows_edge_past
    pair_dummies_two_rows pair_long_gates_two_rows mirror_gated_two_rows tap_pitch_at_bound
} {
    test latchup-drc-$name "Magic's full DRC finds no error in the case $name" -body {
        drc_of [case_plan $name]
    } -result {}
}

# taps only where the ring does not reach: the last width it reaches and one grid step past
foreach {name expected} {
    pair_one_row_w24 none        pair_one_row_w26 some
    pair_two_rows_w12 none       pair_two_rows_w14 some
    mirror_one_row_w26 none      mirror_one_row_w28 some
    mirror_two_rows_w12 none     mirror_two_rows_w14 some
    pair_one_row_edge_in none    pair_one_row_edge_past some
    pair_two_rows_edge_in none   pair_two_rows_edge_past some
    mirror_one_row_edge_in none  mirror_one_row_edge_past some
    mirror_two_rows_edge_in none mirror_two_rows_edge_past some
} {
    test latchup-taps-$name "the case $name has [expr {$expected eq "none" ? "no taps" : "taps"}]" -body {
        expr {[llength [dict get [case_plan $name] taps]] ? "some" : "none"}
    } -result $expected
}
foreach {generator device rows w} {
    pair nfet_01v8 1 24.32  pair pfet_01v8 2 12.66  mirror nfet_01v8 1 26.13  mirror pfet_01v8 2 13.835
} {
    test latchup-taps-edge-any-length-$generator-$rows "up to w $w um a $generator in $rows row(s) takes no taps,\
            whatever l and the finger count" -body {
        set found {}
        foreach l {0.15 1 100} {
            foreach fingers {4 32} {
                set parameters [dict create generator $generator cell edge device $device w $w l $l rows $rows]
                if {$generator eq "pair"} {
                    dict set parameters fingers $fingers
                    dict set parameters shared source
                } else {
                    dict set parameters fingers [list IN $fingers OUT $fingers]
                }
                lappend found [llength [dict get [tunrung::plan $parameters] taps]]
            }
        }
        set found
    } -result {0 0 0 0 0 0}
}
test latchup-taps-between-pairs {in one row at l 10 um the taps stand between finger pairs, on the common
        net} -body {
    dict get [case_plan pair_one_row_w26] taps
} -result {3 5 7 9 11 13 15}
test latchup-taps-long-gates {fingers longer than a tap's reach get a tap at every place, the row ends
        included} -body {
    dict get [case_plan pair_long_gates_two_rows] taps
} -result {0 1 2 3 4 5 6 7 8 9 10}
test latchup-taps-primitives {no primitive of the project needs a tap, so their layouts stay as they were} -body {
    set found {}
    foreach path [lsort [glob [file join $root primitives *.params]]] {
        set parameters [tunrung::params::read_file $path]
        if {[dict get $parameters generator] ni {mirror pair}} continue
        lappend found [file rootname [file tail $path]] [dict get [tunrung::plan $parameters] taps]
    }
    set found
} -result {mirror_1to1_25n_gate {} mirror_1to1_2u {} npair_w8_l2 {} pmirror_1to1_25n {} ppair_w100_l1 {}}

# the taps keep each row symmetric and the devices' centroids together
foreach name {h08 h09 pair_one_row_w26 mirror_one_row_w28 mirror_two_rows_w14 pair_dummies_two_rows
        pair_long_gates_two_rows mirror_gated_two_rows} {
    test latchup-symmetric-$name "the taps of $name are symmetric and its centroids coincide in x and y" -body {
        set plan [case_plan $name]
        set taps [dict get $plan taps]
        set parameters [dict get $plan properties tunrung_parameters]
        set rows [expr {[dict exists $parameters rows] ? [dict get $parameters rows] : 1}]
        set gates [expr {[llength [dict get $plan record]] / 2 / $rows}]
        set mirrored [lsort -integer [lmap tap $taps {expr {$gates - $tap}}]]
        list [expr {$mirrored eq $taps}] [tunrung::fingers::check_centroid [dict get $plan record]] \
            [tunrung::fingers::check_centroid [dict get $plan record_y]]
    } -result {1 0.0 0.0}
}

# the tap stripes are of the ring's kind and all of them are contacted
test latchup-tap-kinds {a pFET row takes n-taps in the n-well, an nFET row p-taps} -body {
    set kinds {}
    foreach name {h08 h09} {
        set plan [case_plan $name]
        set ring [llength [dict get $plan ring contacts]]
        set contacts [dict create psc 0 nsc 0]
        foreach shape [dict get $plan shapes] {
            if {[lindex $shape 0] in {psc nsc}} {dict incr contacts [lindex $shape 0]}
        }
        lappend kinds $name [expr {[dict get $contacts psc] - ($name eq "h08" ? $ring : 0)}] \
            [expr {[dict get $contacts nsc] - ($name eq "h09" ? $ring : 0)}]
    }
    set kinds
} -result {h08 9 0 h09 0 10}

# the bound of the ring's tap pitch
foreach name {tap_pitch_past_bound mirror_tap_pitch_past_bound} {
    test latchup-refused-$name "a tap pitch one grid step past 30 um is refused with the latch-up rules\
            ($name)" -body {
        catch {case_plan $name} message
        set message
    } -match glob -result "*$name.params: the key 'tap_pitch' (30.005 um) is above 30 um: the ring's contacts\
        would leave diffusion between them more than 15 um from a tap (LU.2, LU.3)"
}

# without their tap stripes, the cases just past each edge and h09 fail the latch-up rule and no other
foreach {name rule} {
    h09 LU.3  pair_one_row_edge_past LU.2  pair_two_rows_edge_past LU.3  mirror_one_row_edge_past LU.2
    mirror_two_rows_edge_past LU.3
} {
    test latchup-drc-finds-missing-taps-$name "$name without its tap stripes has $rule errors and no other" -body {
        set plan [case_plan $name]
        set w [expr {round([dict get $plan properties tunrung_parameters w] * 1000)}]
        # the tap stripes are tap diffusion and contacts as tall as the row; the ring's sides are longer
        dict set plan shapes [lmap shape [dict get $plan shapes] {
            lassign $shape layer x1 y1 x2 y2
            if {$layer in {nsd nsc psd psc} && $x2 - $x1 < $y2 - $y1 && $y2 - $y1 <= $w} continue
            set shape
        }]
        rules_of [drc_of $plan]
    } -result $rule
}

# the layout check reads the rings, dummies and centroids of cells with taps
test latchup-layout-check {the layout check passes h09 and a gated mirror with taps} -body {
    set build [file join $root build tests latchup]
    file delete -force $build
    set paths {}
    foreach name {h09 mirror_gated_two_rows} {
        tunrung::build [file join $cases $name.params] $build
        lappend paths [file join $build mag $name.mag]
    }
    set status [catch {exec tclsh [file join $root checks layout.tcl] {*}$paths 2>@1} output]
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {layout check: 2 instances in 2 files, 0 failed, 0 files not checked}}

cleanupTests
