# Runs tail_headroom.spice once a process, each in its own folder under WORKDIR, and tabulates the tail headroom.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set deck tail_headroom.spice
set processes {tt ss ff sf fs}
set groups {main deep}
set temperatures {-40 27 125}
set supplies {1.62 1.98}
set inputs {0.016 0.040 0.060}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# Arguments and tools
if {[llength $argv] != 1} {
    fail "usage: tclsh design/crossings/run.tcl WORKDIR, a scratch folder outside the repository"
}
set work [file normalize [lindex $argv 0]]
if {$work eq $root || [string first $root/ $work/] == 0} {
    fail "the work folder $work lies inside the repository, and runs and logs belong in scratch"
}
if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
set library $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set spinit $env(PDK_ROOT)/sky130A/libs.tech/combined/spinit
foreach path [list $library $spinit $here/$deck] {
    if {![file readable $path]} {fail "cannot read $path"}
}
if {[auto_execok ngspice] eq ""} {fail "ngspice is not on the path"}

proc run_process {process} {
    global work deck here library spinit
    set folder [file join $work $process]
    file delete -force $folder
    file mkdir $folder
    file copy $here/$deck $folder/$deck
    file copy $spinit $folder/.spiceinit
    set f [open $folder/.spiceinit a]
    puts $f "set num_threads=1"
    close $f
    set f [open $folder/corner.spice w]
    puts $f ".lib \"$library\" $process"
    close $f
    set log $folder/ngspice.log
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $previous
    if {$status} {fail "ngspice failed for $process (see $log): $message"}
    set f [open $log]
    set text [read $f]
    close $f
    return $text
}

# ngspice exits 0 after errors in the control section, so the log is read for them.
proc parse {process text} {
    global groups temperatures supplies inputs
    set results [dict create]
    foreach line [split $text \n] {
        if {[regexp {(?i)\merror\M} $line]} {fail "$process: ngspice reported '$line'"}
        if {![string match "RESULT *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {fail "$process: cannot read the line '$line'"}
        lassign $fields - group temperature supply input out tail ratio
        foreach value [list $temperature $supply $input $out $tail $ratio] {
            if {![string is double -strict $value]} {fail "$process: cannot read the line '$line'"}
        }
        set key [list $group [expr {int($temperature)}] [format %.2f $supply] [format %.3f $input]]
        if {[dict exists $results $key]} {fail "$process: the point $key appears twice"}
        dict set results $key [list $out $tail $ratio]
    }
    foreach group $groups {
        foreach temperature $temperatures {
            foreach supply $supplies {
                foreach input $inputs {
                    set key [list $group $temperature $supply $input]
                    if {![dict exists $results $key]} {fail "$process: the point $key is missing"}
                }
            }
        }
    }
    return $results
}

set all [dict create]
foreach process $processes {
    dict set all $process [parse $process [run_process $process]]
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
            puts [format "%-5s %-8s %-7s %8.3f %7s %7.3f" $group $process $supply $tail $temperature $ratio]
            if {$worst eq "" || $tail < [lindex $worst 0]} {
                set worst [list $tail $process $supply $temperature]
            }
        }
    }
    lassign $worst tail process supply temperature
    puts [format "%-5s least of all: %.3f V at %s, %s V, %s C" $group $tail $process $supply $temperature]
}
