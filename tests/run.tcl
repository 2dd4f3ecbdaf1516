# Runs every tests/*.test in its own tclsh or Magic process and tallies the cases.
# A test file whose first line is "# run: magic" runs in Magic batch mode with the kit's magicrc.
# Cases named in tests/misses ("CASE reason" a line) are known misses: they run and are reported,
# count as neither passed nor failed, and fail the suite once they pass, so that the list stays true.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {return $misses}
    set f [open $path]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            error "tests/misses: cannot read the line '$line'"
        }
        dict set misses $name $reason
    }
    close $f
    return $misses
}

proc run_file {path} {
    set f [open $path]
    set first [gets $f]
    close $f
    if {[string match "# run: magic*" $first]} {
        set rc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
        set wrapper [file join $::root build tests [file rootname [file tail $path]].magic.tcl]
        file mkdir [file dirname $wrapper]
        set w [open $wrapper w]
        puts $w "if {\[catch {source [list [file normalize $path]]} message\]} {puts \"test file error: \$message\"}"
        puts $w "quit -noprompt"
        close $w
        set command [list magic -dnull -noconsole -rcfile $rc $wrapper]
    } else {
        set command [list tclsh $path]
    }
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

set env(TCLTEST_OPTIONS) {-verbose {pass error}}
set misses [read_misses tests/misses]
set files [lsort [glob -nocomplain tests/*.test]]
if {[llength $argv] > 0} {set files $argv}
set passed 0
set failed 0
set missed {}
foreach path $files {
    lassign [run_file $path] status output
    set name [file tail $path]
    if {![regexp -line "^$name:\\tTotal\\t(\\d+)\\tPassed\\t(\\d+)\\tSkipped\\t(\\d+)\\tFailed\\t(\\d+)" \
            $output -> total pass skip fail]} {
        puts $output
        puts "$name: no tcltest summary (exit status $status), counted as one failure"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts $output
        puts "$name: $skip cases skipped, counted as failures"
        incr failed $skip
    }
    set failures [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output]
    set names {}
    foreach {line case} $failures {lappend names $case}
    set names [lsort -unique $names]
    if {[llength $names] != $fail} {
        puts $output
        puts "$name: $fail failures reported but [llength $names] named, counted as failures"
        incr failed $fail
        incr passed $pass
        continue
    }
    set shown 0
    foreach case $names {
        if {[dict exists $misses $case]} {
            lappend missed "$case: [dict get $misses $case]"
            continue
        }
        if {!$shown} {puts $output; set shown 1}
        incr failed
    }
    incr passed $pass
    foreach case [dict keys $misses] {
        if {[regexp -line "^\\+\\+\\+\\+ $case PASSED" $output]} {
            puts "$case is listed in tests/misses but passed: remove it from the list"
            incr failed
        }
    }
    puts [format "%-32s %3d cases, %d failed" $name $total $fail]
}
if {[llength $missed] > 0} {
    puts "[llength $missed] listed misses, which fail and do not fail the suite:"
    foreach line $missed {puts "  $line"}
}
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
