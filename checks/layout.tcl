# Layout check: rings, dummies and centroids of every pair and mirror instance, read from Magic's extraction.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung
source [file join $root checks layout_rules.tcl]

# Every line Magic prints in a good run. Any other line fails the check.
set magic_lines {
    {^$}
    {^Magic \d+\.\d+ revision \d+ - Compiled on .*$}
    {^Starting magic under Tcl interpreter$}
    {^Using the terminal as the console\.$}
    {^WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues \[rlim_cur=\d+\]$}
    {^Using NULL graphics device\.$}
    {^Processing system \.magicrc file$}
    {^Switching to \S+ tool\.$}
    {^Sourcing design \.magicrc for technology sky130A \.\.\.$}
    {^\d+ Magic internal units = 1 Lambda$}
    {^Input style \S+: scaleFactor=\d+, multiplier=\d+$}
    {^The following types are not handled by extraction and will be treated as non-electrical types:$}
    {^ubm$}
    {^Scaled tech values by \d+ / \d+ to match internal grid scaling$}
    {^Loading sky130A Device Generator Menu \.\.\.$}
    {^Loading "\S+" from command line\.$}
    {^Cell \S+ read from path \S+$}
    {^Scaled magic input cell \S+ geometry by factor of \d+$}
    {^Extracting \S+ into \S+\.ext:$}
    {^\S+: \d+ warnings?$}
    {^Total of \d+ warnings?\.$}
    {^Property name "tunrung_generator" is not defined$}
}

proc run_magic {path work} {
    global env root magic_lines
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} {error "cannot read the kit's magicrc $rc"}
    if {[auto_execok magic] eq ""} {error "Magic is not on the PATH"}
    file delete -force $work
    file mkdir $work
    set env(TUNRUNG_LAYOUT) $path
    set env(TUNRUNG_LAYOUT_WORK) $work
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root checks layout_magic.tcl] \
        << "" 2>@1} output]
    if {$status} {error "Magic failed: [lindex [split [string trim $output] \n] end]"}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^tunrung-layout: error: (.*)$} $line -> message]} {error "Magic: $message"}
        set known 0
        foreach pattern $magic_lines {
            if {[regexp $pattern $line]} {set known 1; break}
        }
        if {!$known} {error "Magic printed a line the check cannot read: '$line'"}
    }
}

proc read_manifest {path} {
    set manifest [dict create kinds [dict create] flats [dict create]]
    set done 0
    foreach line [split [tunrung::layout::read_text $path] \n] {
        if {$line eq ""} continue
        if {$done} {error "manifest: a line after the end"}
        if {[catch {lindex $line 0} word]} {error "manifest: cannot read '$line'"}
        switch -- $word {
            top {dict set manifest top [lindex $line 1]}
            nm_per_unit {dict set manifest nm_per_unit [lindex $line 1]}
            cell {dict set manifest kinds [lindex $line 1] [lindex $line 2]}
            flat {dict set manifest flats [lindex $line 1] [lindex $line 2]}
            done {set done 1}
            default {error "manifest: cannot read '$line'"}
        }
    }
    if {!$done} {error "Magic did not finish its part"}
    if {![string is double -strict [dict get $manifest nm_per_unit]]} {error "manifest: no unit"}
    return $manifest
}

# Checks one layout file; prints a line per instance and returns the number of failed instances.
proc check_file {path} {
    global root
    set path [file normalize $path]
    set name [file rootname [file tail $path]]
    if {![file isfile $path] || ![file readable $path]} {error "cannot read $path"}
    set work [file join $root build layout_check $name]
    run_magic $path $work
    set manifest [read_manifest [file join $work manifest]]
    set extractions [dict create]
    dict for {def kind} [dict get $manifest kinds] {
        if {$kind ni {"" mirror pair cap_array res_array guard_ring}} {
            error "the cell $def names an unknown generator '$kind'"
        }
        dict set extractions $def [tunrung::layout::read_ext [file join $work $def.ext]]
    }
    set found [tunrung::layout::instances [dict get $manifest top] [dict get $manifest top] \
        [dict get $manifest kinds] $extractions]
    if {[llength $found] == 0} {error "no pair or mirror instance in $name"}
    set verdicts [dict create]
    set failed 0
    foreach instance $found {
        lassign $instance place def
        if {![dict exists $verdicts $def]} {
            set flat [dict get $manifest flats $def]
            dict set verdicts $def [tunrung::layout::judge \
                [tunrung::layout::read_ext [file join $work $flat.ext]] \
                [tunrung::layout::read_mag [file join $work $flat.mag]] [dict get $manifest nm_per_unit]]
        }
        set verdict [dict get $verdicts $def]
        if {[llength [dict get $verdict failures]] == 0} {
            puts "$place (cell $def): pass, [dict get $verdict summary]"
        } else {
            incr failed
            foreach failure [dict get $verdict failures] {
                puts "$place (cell $def): FAIL: $failure"
            }
        }
    }
    return [list [llength $found] $failed]
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh checks/layout.tcl CELL.mag ..."
    exit 2
}
set instances 0
set failed 0
set broken 0
foreach path $argv {
    if {[catch {check_file $path} result]} {
        puts "[file tail $path]: FAIL: cannot check: $result"
        incr broken
    } else {
        incr instances [lindex $result 0]
        incr failed [lindex $result 1]
    }
}
puts "layout check: $instances instances in [llength $argv] files, $failed failed, $broken files not checked"
exit [expr {$failed + $broken > 0}]
