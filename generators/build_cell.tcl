# Magic batch entry: build one primitive from the parameter file in TUNRUNG_PARAMETERS.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung
if {[catch {tunrung::build $env(TUNRUNG_PARAMETERS) [file join $root build]} message]} {
    puts stderr "tunrung: $message"
    exit 1
}
quit -noprompt
