# Runs tail_headroom.spice once a process, each in its own folder under WORKDIR, and tabulates the tail headroom.

namespace eval crossings {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable deck tail_headroom.spice
    variable processes {tt ss ff sf fs}
    variable groups {main deep}
    variable temperatures {-40 27 125}
    variable supplies {1.62 1.98}
    variable inputs {0.016 0.040 0.060}
}

# Runs the deck in FOLDER with CORNER as the text of corner.spice and returns ngspice's log.
proc crossings::run_process {folder process corner spinit} {
    variable here
    variable deck
    file delete -force $folder
    file mkdir $folder
    file copy $here/$deck $folder/$deck
    file copy $spinit $folder/.spiceinit
    set f [open $folder/.spiceinit a]
    puts $f "set num_threads=1"
    close $f
    set f [open $folder/corner.spice w]
    puts $f $corner
    close $f
    set log $folder/ngspice.log
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $previous
    if {$status} {error "ngspice failed for $process (see $log): $message"}
    set f [open $log]
    set text [read $f]
    close $f
    return $text
}

# ngspice exits 0 after errors in the control section, so the log is read for them.
# Tcl's double test accepts NaN, Inf and hexadecimal, so each number must be a plain decimal.
proc crossings::parse {process text} {
    variable groups
    variable temperatures
    variable supplies
    variable inputs
    set results [dict create]
    foreach line [split $text \n] {
        if {[regexp {(?i)\merror\M} $line]} {error "$process: ngspice reported '$line'"}
        if {![string match "RESULT *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {error "$process: cannot read the line '$line'"}
        lassign $fields - group temperature supply input out tail ratio
        foreach value [list $temperature $supply $input $out $tail $ratio] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$process: cannot read the line '$line'"
            }
        }
        if {$temperature != round($temperature)} {error "$process: cannot read the line '$line'"}
        set key [list $group [expr {round($temperature)}] [format %.2f $supply] [format %.3f $input]]
        if {[dict exists $results $key]} {error "$process: the point $key appears twice"}
        dict set results $key [list $out $tail $ratio]
    }
    foreach group $groups {
        foreach temperature $temperatures {
            foreach supply $supplies {
                foreach input $inputs {
                    set key [list $group $temperature $supply $input]
                    if {![dict exists $results $key]} {error "$process: the point $key is missing"}
                }
            }
        }
    }
    set expected [expr {[llength $groups] * [llength $temperatures] * [llength $supplies] * [llength $inputs]}]
    if {[dict size $results] != $expected} {
        set extra [lindex [lsort [dict keys $results]] 0]
        foreach key [dict keys $results] {
            lassign $key group temperature supply input
            if {$group ni $groups || $temperature ni $temperatures || $supply ni $supplies || $input ni $inputs} {
                set extra $key
            }
        }
        error "$process: the point $extra was not asked for"
    }
    return $results
}

# Least tail voltage over temperature and input for each process and supply of GROUP, and the least of all.
# Returns rows {process supply tail temperature ratio} in table order and {tail process supply temperature}.
proc crossings::least {all group} {
    variable processes
    variable supplies
    variable temperatures
    variable inputs
    set rows {}
    set worst {}
    foreach process $processes {
        foreach supply $supplies {
            set least {}
            foreach temperature $temperatures {
                foreach input $inputs {
                    lassign [dict get $all $process [list $group $temperature $supply $input]] out tail ratio
                    if {$least eq "" || $tail < [lindex $least 0]} {
                        set least [list $tail $temperature $ratio]
                    }
                }
            }
            lassign $least tail temperature ratio
            lappend rows [list $process $supply $tail $temperature $ratio]
            if {$worst eq "" || $tail < [lindex $worst 0]} {
                set worst [list $tail $process $supply $temperature]
            }
        }
    }
    return [list $rows $worst]
}

proc crossings::main {arguments} {
    variable here
    variable root
    variable deck
    variable processes
    variable groups
    variable temperatures
    variable supplies
    variable inputs

    # Arguments and tools
    if {[llength $arguments] != 1} {
        error "usage: tclsh design/crossings/run.tcl WORKDIR, a scratch folder outside the repository"
    }
    set work [file normalize [lindex $arguments 0]]
    if {$work eq $root || [string first $root/ $work/] == 0} {
        error "the work folder $work lies inside the repository, and runs and logs belong in scratch"
    }
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set library $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    set spinit $::env(PDK_ROOT)/sky130A/libs.tech/combined/spinit
    foreach path [list $library $spinit $here/$deck] {
        if {![file readable $path]} {error "cannot read $path"}
    }
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on the path"}

    set all [dict create]
    foreach process $processes {
        set text [run_process [file join $work $process] $process ".lib \"$library\" $process" $spinit]
        dict set all $process [parse $process $text]
    }

    # Every point at the lowest input
    set low [lindex $inputs 0]
    puts "Voltage left for the tail source at $low V input (VSG of the follower, VGS of the pair, tail current"
    puts "against the same device with 0.5 V across it)"
    puts [format "%-5s %-8s %-7s %-7s %8s %8s %8s %8s %7s" sizes process supply temp out_V vsg_V vgs_V tail_V ratio]
    foreach group $groups {
        foreach process $processes {
            foreach supply $supplies {
                foreach temperature $temperatures {
                    lassign [dict get $all $process [list $group $temperature $supply $low]] out tail ratio
                    puts [format "%-5s %-8s %-7s %-7s %8.3f %8.3f %8.3f %8.3f %7.3f" $group $process $supply \
                        $temperature $out [expr {$out - $low}] [expr {$out - $tail}] $tail $ratio]
                }
            }
        }
    }

    # Least over temperature and input, each process and supply
    puts ""
    puts "Least voltage left over -40 to 125 C and 16 to 60 mV"
    puts [format "%-5s %-8s %-7s %8s %7s %7s" sizes process supply tail_V temp ratio]
    foreach group $groups {
        lassign [least $all $group] rows worst
        foreach row $rows {
            lassign $row process supply tail temperature ratio
            puts [format "%-5s %-8s %-7s %8.3f %7s %7.3f" $group $process $supply $tail $temperature $ratio]
        }
        lassign $worst tail process supply temperature
        puts [format "%-5s least of all: %.3f V at %s, %s V, %s C" $group $tail $process $supply $temperature]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $::argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
