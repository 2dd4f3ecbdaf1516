# Magic batch entry: build one primitive from the parameter file in TUNRUNG_PARAMETERS into the build
# folder in TUNRUNG_BUILD (build/ by default). Magic exits with status 0 after an error in a script, so
# every step runs inside the catch.
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root generators]
    package require tunrung
    if {![info exists env(TUNRUNG_PARAMETERS)]} {
        error "TUNRUNG_PARAMETERS names no parameter file"
    }
    set build [file join $root build]
    if {[info exists env(TUNRUNG_BUILD)]} {set build $env(TUNRUNG_BUILD)}
    tunrung::build $env(TUNRUNG_PARAMETERS) $build
} message]} {
    puts stderr "tunrung: $message"
    exit 1
}
quit -noprompt
