# run: magic
# Magic's DRC on a fixed set of generated mirrors and pairs beside the signed-off cells.
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung

proc drc_of {parameters} {
    tunrung::draw::paint_cell [tunrung::plan $parameters]
    return [tunrung::draw::drc_errors]
}

foreach {name device w l fingers dummies pitch} {
    nfet-minimum       nfet_01v8 0.42 0.15 {IN 4 OUT 4}  1 1.0
    pfet-minimum       pfet_01v8 0.42 0.15 {IN 4 OUT 4}  1 1.0
    nfet-ratio-1to2    nfet_01v8 1.0  1.0  {IN 2 OUT 4}  1 1.0
    nfet-three-outputs nfet_01v8 2.0  0.5  {IN 4 OUTA 4 OUTB 2} 2 0.7
    pfet-wide          pfet_01v8 5.0  2.0  {IN 8 OUT 8}  2 2.0
    nfet-tight-pitch   nfet_01v8 0.6  0.3  {IN 4 OUT 4}  1 0.69
} {
    test layout-drc-$name "Magic finds no DRC error in a $name mirror" -body {
        drc_of [dict create generator mirror cell drc_[string map {- _} $name] device $device w $w l $l \
            fingers $fingers dummies $dummies tap_pitch $pitch]
    } -result {}
}

foreach {name device w l fingers shared rows dummies pitch} {
    nfet-source-one-row     nfet_01v8 2.0  2.0   4  source 1 1 1.0
    pfet-drain-one-row      pfet_01v8 1.0  0.5   8  drain  1 1 1.0
    nfet-minimum-one-row    nfet_01v8 0.42 0.15  4  source 1 1 1.0
    pfet-minimum-two-rows   pfet_01v8 0.42 0.15  4  drain  2 1 1.0
    nfet-drain-two-rows     nfet_01v8 1.0  1.0   8  drain  2 1 1.0
    pfet-source-two-rows    pfet_01v8 2.5  1.0   12 source 2 1 1.0
    nfet-dummies-short-gate nfet_01v8 0.42 0.15  8  drain  2 2 1.0
    pfet-dummies-short-gate pfet_01v8 0.42 0.15  4  source 1 2 1.0
    nfet-odd-grid-length    nfet_01v8 0.6  0.155 8  source 2 2 1.0
    pfet-tight-pitch        pfet_01v8 0.6  0.3   4  drain  2 1 0.69
    nfet-tight-pitch        nfet_01v8 0.42 0.245 8  source 1 1 0.69
} {
    test layout-drc-pair-$name "Magic finds no DRC error in a $name pair" -body {
        drc_of [dict create generator pair cell drc_pair_[string map {- _} $name] device $device w $w l $l \
            fingers $fingers shared $shared rows $rows dummies $dummies tap_pitch $pitch]
    } -result {}
}

foreach {name device w l fingers dummies pitch} {
    nfet-cross         nfet_01v8 0.8  9.0   {IN 4 OUT 4}  1 1.0
    pfet-minimum       pfet_01v8 0.42 0.15  {IN 4 OUT 4}  1 1.0
    nfet-ratio-1to2    nfet_01v8 1.0  1.0   {IN 4 OUT 8}  1 1.0
    pfet-three-outputs pfet_01v8 2.0  0.5   {IN 8 OUTA 8 OUTB 4} 2 0.7
    nfet-short-gate    nfet_01v8 0.42 0.15  {IN 8 OUT 8}  2 0.69
} {
    test layout-drc-mirror-two-rows-$name "Magic finds no DRC error in a $name mirror in two rows" -body {
        drc_of [dict create generator mirror cell drc_cross_[string map {- _} $name] device $device w $w \
            l $l fingers $fingers dummies $dummies tap_pitch $pitch rows 2]
    } -result {}
}

foreach {name device w l fingers rows dummies gates} {
    nfet-one-row        nfet_01v8 4.0  4.0   {IN 4 OUT 4}         1 1 {OUT GATE}
    nfet-two-rows       nfet_01v8 4.0  4.0   {IN 4 OUT 4}         2 1 {OUT GATE}
    nfet-least-length   nfet_01v8 0.42 0.55  {IN 4 OUT 4}         2 1 {OUT GATE}
    nfet-odd-grid       nfet_01v8 0.42 0.555 {IN 8 OUT 8}         2 1 {OUT G}
    pfet-ratio-1to2     pfet_01v8 0.42 0.55  {IN 2 OUT 4}         1 2 {OUT G}
    nfet-three-outputs  nfet_01v8 1.0  0.55  {IN 4 OUTA 4 OUTB 2} 1 1 {OUTA G}
    pfet-three-two-rows pfet_01v8 1.0  0.6   {IN 8 OUTA 8 OUTB 4} 2 2 {OUTB G}
} {
    test layout-drc-mirror-gates-$name "Magic finds no DRC error in a $name mirror with a gate net of its own" -body {
        drc_of [dict create generator mirror cell drc_gates_[string map {- _} $name] device $device w $w l $l \
            fingers $fingers rows $rows dummies $dummies gates $gates]
    } -result {}
}

# wide fingers in Magic's full DRC style, which alone checks the latch-up rules LU.2 and LU.3
set style [drc list style]
drc style drc(full)
foreach {name generator device w l fingers rows shared} {
    pair-nfet-100x100-one-row  pair   nfet_01v8 100 100 4           1 source
    pair-pfet-40x10-two-rows   pair   pfet_01v8 40  10  8           2 drain
    pair-nfet-24x10-one-row    pair   nfet_01v8 24  10  8           1 source
    pair-nfet-26x10-one-row    pair   nfet_01v8 26  10  8           1 source
    mirror-nfet-40x10-one-row  mirror nfet_01v8 40  10  {IN 4 OUT 4} 1 {}
    mirror-pfet-40x10-two-rows mirror pfet_01v8 40  10  {IN 4 OUT 4} 2 {}
    mirror-nfet-20x10-two-rows mirror nfet_01v8 20  10  {IN 4 OUT 4} 2 {}
} {
    test layout-drc-full-$name "Magic's full DRC finds no error in a $name $generator" -body {
        set parameters [dict create generator $generator cell drc_full_[string map {- _} $name] \
            device $device w $w l $l fingers $fingers rows $rows dummies 1 tap_pitch 1.0]
        if {$shared ne ""} {dict set parameters shared $shared}
        drc_of $parameters
    } -result {}
}
drc style $style

# probe cases of the row geometry
set probes [file join $root tests cases mirror_probe]
foreach name {dummy_pads_short_gate odd_grid_length_short odd_grid_length_long device_name_with_digit} {
    test layout-drc-probe-$name "Magic finds no DRC error in the probe $name" -body {
        drc_of [tunrung::params::read_file [file join $probes $name.params]]
    } -result {}
}
test layout-probe-long-record {a mirror of 160 fingers builds, and its placement record reads back whole} -body {
    set build [file join $root build tests long_record]
    file delete -force $build
    set plan [tunrung::build [file join $probes long_placement_record.params] $build]
    set path [file join $build mag long_placement_record.mag]
    set x_record [tunrung::fingers::read_record $path tunrung_fingers]
    set y_record [tunrung::fingers::read_record $path tunrung_fingers_y]
    set f [open $path]
    set parts [llength [regexp -all -inline -line {^string tunrung_fingers_[0-9]+ } [read $f]]]
    close $f
    list [expr {$x_record eq [dict get $plan record]}] [llength $y_record] $parts \
        [tunrung::fingers::check_centroid $x_record] [tunrung::fingers::check_centroid $y_record]
} -result {1 324 2 0.0 0.0}

test layout-probe-multiline-value {a value read over several lines is saved on one line and the layout reads back} -body {
    set build [file join $root build tests multiline_fingers]
    file delete -force $build
    tunrung::build [file join $probes multiline_fingers.params] $build
    set path [file join $build mag multiline_fingers.mag]
    set status [catch {exec tclsh [file join $root checks layout.tcl] $path 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {0 {multiline_fingers (cell multiline_fingers): pass, 10 fingers, centroid spread 0.00 nm in x and 0.00 nm in y}}

test layout-drc-finds-error {the DRC count sees a planted spacing error} -body {
    set plan [tunrung::plan {generator mirror cell drc_planted device nfet_01v8 w 1.0 l 1.0 fingers {IN 4 OUT 4}}]
    # a metal1 square 0.1 um from the input bus, under its 0.14 um spacing
    lassign [lindex [dict get $plan ports] 0] name layer x1 y1 x2 y2
    dict lappend plan shapes [list m1 $x1 [expr {$y2 + 100}] [expr {$x1 + 500}] [expr {$y2 + 600}]]
    llength [tunrung::draw::paint_cell $plan; tunrung::draw::drc_errors]
} -result 1

cleanupTests
