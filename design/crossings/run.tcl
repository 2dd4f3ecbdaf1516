# The crossing runs outside CI: the tail headroom behind the followers, once a process, and the follower gain
# at the top of the ramp with the sizes from the sizes file. Each ngspice run has its own folder under WORKDIR.

namespace eval crossings {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable deck tail_headroom.spice
    variable processes {tt ss ff sf fs}
    variable groups {main deep}
    variable temperatures {-40 27 125}
    variable supplies {1.62 1.98}
    variable inputs {0.016 0.040 0.060}
    variable studies {tail_headroom follower_gain}

    variable follower_deck follower_gain.spice
    variable sizes [file join $root design sized column.sizes]
    # The kit's skewed sections, and ss cold at the low supply with resistors and capacitors high, which the
    # architecture names as the follower's reference point. Each is {process temperatures supplies res cap}.
    variable follower_points {
        {sf {-40 125} {1.62 1.98} nom nom}
        {fs {-40 125} {1.62 1.98} nom nom}
        {ss {-40} {1.62} high high}
    }
    # input sweep {first last step} in V
    variable follower_inputs {0.028 0.292 0.001}
    variable least_gain 0.5
}
source [file join $crossings::root design mismatch.tcl]

# The kit's combined model files of one section, included as signoff's run header includes them.
proc crossings::models {kit process res cap} {
    return [join [mismatch::run_header $kit $process $res $cap] \n]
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

# Follower gain

# The sizes file's devices as NAME -> {model M w W l L fingers F current I}. The first line and any other line that
# starts with # is a comment.
proc crossings::read_sizes {path} {
    set text [mismatch::read_text $path "the sizes file"]
    set devices [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        set keys [lmap {key value} [lrange $fields 1 end] {set key}]
        # resistors carry their units in series and no current
        if {[llength $fields] == 9 && $keys eq {model w l units}} continue
        if {[llength $fields] != 11 || $keys ne {model w l fingers current}} {
            error "$path: line $number is not 'NAME model MODEL w W l L fingers F current I': '$line'"
        }
        set device [lassign $fields name]
        if {[dict exists $devices $name]} {error "$path: the device $name is given twice"}
        foreach key {w l fingers current} {
            dict set device $key [mismatch::decimal [dict get $device $key] "$path: line $number, the $key of $name"]
        }
        dict set devices $name $device
    }
    return $devices
}

# The follower and its bias source from the sizes, as the .param line of sizes.spice.
proc crossings::follower_sizes {devices path} {
    set values {}
    foreach {name prefix} {comparator_follower follower comparator_follower_bias bias} {
        if {![dict exists $devices $name]} {error "$path: no device $name"}
        dict with devices $name {}
        if {$model ne "pfet_01v8"} {error "$path: $name is $model, and the follower study runs pfet_01v8"}
        if {$fingers < 1 || $fingers != round($fingers)} {error "$path: $name has $fingers fingers"}
        if {$l <= 0 || $w / $fingers < 0.42} {error "$path: $name has fingers of $w/$fingers by $l um"}
        if {$current <= 0} {error "$path: $name carries $current A"}
        lappend values ${prefix}_w=$w ${prefix}_l=$l ${prefix}_fingers=[expr {round($fingers)}]
    }
    lappend values bias_current=[dict get $devices comparator_follower_bias current]
    return ".param [join $values]"
}

# Runs follower_gain.spice in FOLDER at the points of one process and returns ngspice's log.
proc crossings::run_follower {folder kit point parameters} {
    variable here
    variable follower_deck
    variable follower_inputs
    file delete -force $folder
    file mkdir $folder
    lassign $point process temperatures supplies res cap
    lassign $follower_inputs first last step
    set points [list .control "set temperatures = ( $temperatures )" "set supplies = ( $supplies )" \
        "set first = $first" "set last = $last" "set step = $step" .endc]
    foreach {name text} [list corner.spice [models $kit $process $res $cap] sizes.spice $parameters \
            points.spice [join $points \n]] {
        set f [open [file join $folder $name] w]
        puts $f $text
        close $f
    }
    set deck [mismatch::read_text [file join $here $follower_deck] "the follower deck"]
    if {[catch {mismatch::run_ngspice $folder follower_gain $deck} output]} {
        error "$process: $output"
    }
    return $output
}

# The log's points of one process as {temperature supply} -> {top least where out}: the gain at the top input,
# the least gain over the sweep, the input where it lies and the output at the top input.
proc crossings::parse_follower {point text} {
    variable follower_inputs
    lassign $point process temperatures supplies
    lassign $follower_inputs first last
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set results [dict create]
    foreach line [split $text \n] {
        if {[regexp {(?i)\merror\M} $line]} {error "$process: ngspice reported '$line'"}
        if {![string match "RESULT *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {error "$process: cannot read the line '$line'"}
        foreach value [lrange $fields 1 end] {
            if {![regexp $number $value]} {error "$process: cannot read the line '$line'"}
        }
        lassign $fields - temperature supply top least where out
        if {$temperature != round($temperature)} {error "$process: cannot read the line '$line'"}
        set key [list [expr {round($temperature)}] [format %.2f $supply]]
        if {[lindex $key 0] ni $temperatures || [lindex $key 1] ni $supplies} {
            error "$process: the point $key was not asked for"
        }
        if {[dict exists $results $key]} {error "$process: the point $key appears twice"}
        # ngspice echoes six significant digits
        if {$where < $first - 1e-6 || $where > $last + 1e-6 || $least > $top} {
            error "$process: the least gain $least at $where V does not lie on the sweep from $first to $last V\
                below the gain $top at the top"
        }
        dict set results $key [list $top $least $where $out]
    }
    foreach temperature $temperatures {
        foreach supply $supplies {
            if {![dict exists $results [list $temperature $supply]]} {
                error "$process: the point $temperature $supply is missing"
            }
        }
    }
    return $results
}

# One row {process supply temperature top least where out} for each point in table order, and the least gain of all
# as {least process supply temperature where}.
proc crossings::least_gain {all} {
    variable follower_points
    set rows {}
    set worst {}
    foreach point $follower_points {
        lassign $point process temperatures supplies
        foreach supply $supplies {
            foreach temperature $temperatures {
                lassign [dict get $all $process [list $temperature $supply]] top least where out
                lappend rows [list $process $supply $temperature $top $least $where $out]
                if {$worst eq "" || $least < [lindex $worst 0]} {
                    set worst [list $least $process $supply $temperature $where]
                }
            }
        }
    }
    return [list $rows $worst]
}

# Reads ?--sizes PATH? ?--only STUDY? WORKDIR and returns {work sizes studies}.
proc crossings::arguments {arguments} {
    variable root
    variable sizes
    variable studies
    set usage "usage: tclsh design/crossings/run.tcl ?--sizes PATH? ?--only [join $studies |]? WORKDIR,\
        with WORKDIR a scratch folder outside the repository"
    set path $sizes
    set chosen $studies
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --sizes {set path [file normalize $value]}
            --only {
                if {$value ni $studies} {error $usage}
                set chosen [list $value]
            }
            default {error $usage}
        }
    }
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {error $usage}
    set work [file normalize [lindex $arguments 0]]
    if {$work eq $root || [string first $root/ $work/] == 0} {
        error "the work folder $work lies inside the repository, and runs and logs belong in scratch"
    }
    return [list $work $path $chosen]
}

proc crossings::tail_headroom {work kit spinit} {
    variable here
    variable deck
    variable processes
    variable groups
    variable temperatures
    variable supplies
    variable inputs
    if {![file readable $here/$deck]} {error "cannot read $here/$deck"}
    set all [dict create]
    foreach process $processes {
        set text [run_process [file join $work $process] $process [models $kit $process nom nom] $spinit]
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

# Returns 1 when the least gain falls below the row.
proc crossings::follower_gain {work kit sizes parameters} {
    variable follower_points
    variable follower_inputs
    variable least_gain
    set all [dict create]
    foreach point $follower_points {
        set process [lindex $point 0]
        dict set all $process [parse_follower $point \
            [run_follower [file join $work follower_$process] $kit $point $parameters]]
    }

    lassign [least_gain $all] rows worst
    lassign $follower_inputs first last
    puts "Follower gain d(out)/d(in) over [expr {round(1e3 * $first)}] to [expr {round(1e3 * $last)}] mV input,\
        sizes from $sizes"
    puts [format "%-8s %-7s %-7s %9s %9s %9s %8s" process supply temp gain_top least at_mV out_V]
    foreach row $rows {
        lassign $row process supply temperature top least where out
        puts [format "%-8s %-7s %-7s %9.3f %9.3f %9.0f %8.3f" $process $supply $temperature $top $least \
            [expr {1e3 * $where}] $out]
    }
    lassign $worst least process supply temperature where
    set verdict [expr {$least >= $least_gain ? "meets" : "FAILS"}]
    puts [format "least of all: %.3f at %s, %s V, %s C and %.0f mV input, which %s the row of at least %.1f" \
        $least $process $supply $temperature [expr {1e3 * $where}] $verdict $least_gain]
    return [expr {$least < $least_gain}]
}

proc crossings::main {arguments} {
    lassign [arguments $arguments] work sizes studies
    if {"follower_gain" in $studies} {
        set parameters [follower_sizes [read_sizes $sizes] $sizes]
    }

    # Tools
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set spinit $kit/spinit
    if {![file readable $spinit]} {error "cannot read $spinit"}
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on the path"}

    set status 0
    foreach study $studies {
        if {$study ne [lindex $studies 0]} {puts ""}
        switch $study {
            tail_headroom {tail_headroom $work $kit $spinit}
            follower_gain {set status [follower_gain $work $kit $sizes $parameters]}
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    mismatch::run_as_script crossings crossings::main
}
