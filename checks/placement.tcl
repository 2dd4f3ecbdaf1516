# Reads the placement record of generated cells and fails unless every row is common-centroid.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh checks/placement.tcl CELL.mag ..."
    exit 2
}
set failed 0
foreach path $argv {
    if {[catch {tunrung::fingers::check_centroid [tunrung::fingers::read_record $path]} result]} {
        puts "[file tail $path]: off centroid: $result"
        set failed 1
    } else {
        puts "[file tail $path]: common centroid, spread [format %.1f $result] nm"
    }
}
exit $failed
