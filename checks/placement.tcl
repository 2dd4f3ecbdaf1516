# Reads the placement record of generated cells and fails unless every row is common-centroid.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung

proc record_of {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line {^string tunrung_fingers (.*)$} $text -> record]} {
        error "$path has no tunrung_fingers record"
    }
    return $record
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh checks/placement.tcl CELL.mag ..."
    exit 2
}
set failed 0
foreach path $argv {
    if {[catch {tunrung::fingers::check_centroid [record_of $path]} result]} {
        puts "[file tail $path]: off centroid: $result"
        set failed 1
    } else {
        puts "[file tail $path]: common centroid, spread [format %.1f $result] nm"
    }
}
exit $failed
