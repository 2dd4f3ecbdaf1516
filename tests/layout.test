# run: magic
# Magic's DRC on generated mirrors across the parameter space, beyond the cells that are signed off.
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

test layout-drc-finds-error {the DRC count sees a planted spacing error} -body {
    set plan [tunrung::plan {generator mirror cell drc_planted device nfet_01v8 w 1.0 l 1.0 fingers {IN 4 OUT 4}}]
    # a metal1 square 0.1 um from the input bus, under its 0.14 um spacing
    lassign [lindex [dict get $plan ports] 0] name layer x1 y1 x2 y2
    dict lappend plan shapes [list m1 $x1 [expr {$y2 + 100}] [expr {$x1 + 500}] [expr {$y2 + 600}]]
    llength [tunrung::draw::paint_cell $plan; tunrung::draw::drc_errors]
} -result 1

cleanupTests
