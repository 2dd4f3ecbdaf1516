# Reads the placement record of generated cells and fails unless the fingers are common-centroid in x and y.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh checks/placement.tcl CELL.mag ..."
    exit 2
}
set failed 0
foreach path $argv {
    set name [file tail $path]
    if {[catch {
        set x_record [tunrung::fingers::read_record $path tunrung_fingers]
        set y_record [tunrung::fingers::read_record $path tunrung_fingers_y]
        tunrung::fingers::check_same_fingers $x_record $y_record
    } message]} {
        puts "$name: cannot check: $message"
        set failed 1
        continue
    }
    set spreads {}
    foreach axis {x y} record [list $x_record $y_record] {
        if {[catch {tunrung::fingers::check_centroid $record} result]} {
            puts "$name: off centroid in $axis: $result"
            set failed 1
        } else {
            lappend spreads "[format %.1f $result] nm in $axis"
        }
    }
    if {[llength $spreads] == 2} {
        puts "$name: common centroid, spread [join $spreads {, }]"
    }
}
exit $failed
