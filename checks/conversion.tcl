# The control's conversions under d_cosim in benches/conversion.sp against hand codes from the deck's model.

namespace eval conversion {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches conversion.sp]
    variable rtl [file join $root rtl adc_control.v]
    variable library [file join $root build rtl adc_control.so]
    variable limits [file join $root signoff adc.limits.toml]
    # Ramp clocks in whose middle the inputs cross: below V_L, the first two, the middle two, the last two and the
    # first reset clock, for codes 0, 1, 127, 128, 246, 247 and 255.
    variable clocks {-10 0 1 127 128 246 247 248}
    variable ramp_clocks 248
    variable no_decision 255
    # A crossing must lie at least this share of a clock from the clock edge that decides its code, so that the
    # few ns of bridge delay and time step cannot move it.
    variable margin 0.25
    # VALID is printed as a fraction of the supply, which a bridge that follows VDD drives to 1.
    variable level_tolerance 0.01
}
source [file join $conversion::root design mismatch.tcl]
namespace eval conversion {namespace import ::mismatch::*}

# The deck

# Every .param assignment of a deck that is a number. A name given twice fails, so that each value stands once.
# An expression in braces is left to ngspice.
proc conversion::parameters {text what} {
    set parameters [dict create]
    regsub -all {\n[ \t]*\+} $text { } text
    foreach line [split $text \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} [string trim $line] -> rest]} continue
        dict for {name value} [mismatch::kit_assignments $rest] {
            if {[dict exists $parameters $name]} {
                error "$what: the parameter $name is given twice"
            }
            if {[string index $value 0] eq "\{"} {
                dict set parameters $name {}
            } else {
                dict set parameters $name [spice_number $value "$what: $name"]
            }
        }
    }
    return $parameters
}

# The divider's ratio, the ramp's rise in one clock and V_L, from the deck's parameters.
proc conversion::model {parameters what} {
    foreach name {clock_period ramp_current ramp_capacitance ramp_low divider_top divider_bottom} {
        if {![dict exists $parameters $name]} {
            error "$what: no parameter $name"
        }
        set $name [dict get $parameters $name]
        if {[set $name] eq ""} {error "$what: $name is an expression, not a number"}
    }
    if {$ramp_current <= 0 || $ramp_capacitance <= 0 || $clock_period <= 0 || $divider_bottom <= 0 ||
            $divider_top < 0} {
        error "$what: the ramp and divider parameters must be positive"
    }
    return [dict create ratio [expr {$divider_bottom / ($divider_top + $divider_bottom)}] \
        step [expr {$ramp_current * $clock_period / $ramp_capacitance}] low $ramp_low]
}

# Where the ramp passes the divided input, in clocks from the start of ramp clock 0.
proc conversion::crossing {input model} {
    dict with model {}
    return [expr {($input * $ratio - $low) / $step}]
}

# A crossing in ramp clock k reads k.
proc conversion::hand_code {input model} {
    return [clock_code [expr {floor([crossing $input $model])}]]
}

# The distance in clocks from a crossing to the nearest clock edge that could change its code.
proc conversion::edge_distance {position} {
    variable ramp_clocks
    if {$position < 0} {return [expr {-$position}]}
    if {$position >= $ramp_clocks} {return [expr {$position - $ramp_clocks}]}
    set part [expr {$position - floor($position)}]
    return [expr {min($part, 1 - $part)}]
}

# The supplies of signoff's corners, from the locked limits file.
proc conversion::supplies {{path ""}} {
    variable limits
    if {$path eq ""} {set path $limits}
    set supplies {}
    foreach block [mismatch::limits_tables $path corner] {
        if {![regexp -line {^vdd\s*=\s*(\S+)\s*$} $block -> vdd]} {
            error "$path: a corner without a vdd"
        }
        lappend supplies [decimal $vdd "$path: a corner's vdd"]
    }
    if {[llength $supplies] == 0} {
        error "$path: no corner"
    }
    return [lsort -real -unique $supplies]
}

# The log

# The vin, code and valid lines of ngspice's output for one conversion, as a dict. An error or warning line, a
# library that did not load, a repeated, missing or garbled figure fails.
proc conversion::read_log {output} {
    mismatch::check_log $output
    foreach line [split $output \n] {
        if {[regexp -nocase {\mwarning\M|cannot open|failed} $line]} {
            error "ngspice reported '[string trim $line]'"
        }
    }
    set figures [dict create]
    foreach {all name value} [regexp -all -inline -line {^\s*(vin|code|valid)\s*=(.*)$} $output] {
        if {[dict exists $figures $name]} {
            error "ngspice printed $name twice"
        }
        dict set figures $name [decimal [string trim $value] "ngspice's $name"]
    }
    foreach name {vin code valid} {
        if {![dict exists $figures $name]} {
            error "ngspice printed no $name"
        }
    }
    set code [dict get $figures code]
    if {$code != round($code) || $code < 0 || $code > 255} {
        error "ngspice printed code = [format %g $code], which is no code"
    }
    return $figures
}

# The code of ramp clock k. Below V_L the comparator is high when the ramp starts and the first ramp clock
# decides. From ramp clock 248 on the ramp is held at V_L and nothing decides.
proc conversion::clock_code {clock} {
    variable ramp_clocks
    variable no_decision
    if {$clock < 0} {return 0}
    return [expr {$clock < $ramp_clocks ? int($clock) : $no_decision}]
}

# One conversion's log, run with the input in the middle of CLOCK, against its hand code. Returns the line to
# print and whether it fails.
proc conversion::compare {output deck_text clock what {label ""}} {
    variable margin
    variable level_tolerance
    set model [model [parameters $deck_text $what] $what]
    set figures [read_log $output]
    dict with figures {}
    set position [crossing $vin $model]
    set hand [hand_code $vin $model]
    set target [clock_code $clock]
    set faults {}
    if {$hand != $target} {
        lappend faults "the input gives the hand code $hand, not the $target of its clock [format %g $clock]"
    }
    if {[edge_distance $position] < $margin} {
        lappend faults "the crossing lies within $margin of a clock from an edge"
    }
    if {$code != $hand} {
        lappend faults "the code differs from the hand code"
    }
    if {$valid < 0.5} {
        lappend faults "VALID is low on the judged conversion"
    } elseif {abs($valid - 1) > $level_tolerance} {
        lappend faults "VALID lies at [format %.3f $valid] of the supply, so a bridge does not follow VDD"
    }
    set verdict [expr {[llength $faults] == 0 ? "agrees" : "FAILS: [join $faults {, }]"}]
    set line [format "%sclock %g, input %.5f V, crossing at %.2f clocks, hand %3d, code %3d, VALID %.3f: %s" \
        $label $clock $vin $position $hand [expr {int($code)}] $valid $verdict]
    return [list $line [expr {[llength $faults] > 0}]]
}

# The run

# One run of the deck at one supply with the input in the middle of CLOCK, in FOLDER, with $ROOT replaced as
# signoff replaces it. Returns ngspice's output, which is also written to conversion.log there. Each input runs
# in an ngspice of its own, because d_cosim compares its first output with memory it never initialised, and a
# reset inside one ngspice hands it the last run's outputs, so that a first edge that repeats them is lost.
proc conversion::run_one {folder vdd clock} {
    variable root
    variable deck
    variable rtl
    variable library
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![file isfile $library]} {
        error "no library $library: run make"
    }
    if {[file mtime $library] < [file mtime $rtl]} {
        error "the library $library is older than $rtl: run make"
    }
    set lines [split [string trimright [read_text $deck "the deck"] \n] \n]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    if {[regsub -all -line {^\.param ramp_clock=\S+$} $body ".param ramp_clock=$clock" body] != 1} {
        error "$deck: no single line .param ramp_clock=VALUE"
    }
    set output [run_ngspice $folder conversion [join [list [lindex $lines 0] ".param vdd=$vdd" $body] \n]]
    set f [open [file join $folder conversion.log] w]
    puts $f "Written by checks/conversion.tcl from ngspice's output at vdd = $vdd V, ramp clock $clock."
    puts -nonewline $f $output
    close $f
    return $output
}

proc conversion::main {arguments} {
    variable deck
    variable clocks
    lassign $arguments command first second third
    set failed 0
    set total 0
    if {$command eq "run" && [llength $arguments] == 2} {
        set deck_text [read_text $deck "the deck"]
        foreach vdd [supplies] {
            foreach clock $clocks {
                set output [run_one [file join $first vdd_$vdd clock_$clock] $vdd $clock]
                lassign [compare $output $deck_text $clock $deck "$vdd V, "] line fails
                puts "conversion: $line"
                incr failed $fails
                incr total
            }
        }
    } elseif {$command eq "compare" && [llength $arguments] == 4} {
        lassign [compare [read_text $first "the log"] [read_text $second "the deck"] \
            [decimal $third "the ramp clock"] $second] line failed
        puts "conversion: $line"
        set total 1
    } else {
        puts stderr "usage: tclsh checks/conversion.tcl run WORKDIR | compare LOG DECK CLOCK"
        return 2
    }
    if {$failed > 0} {
        puts "conversion: $failed of $total conversions fail"
        return 1
    }
    puts "conversion: every conversion agrees with its hand code"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    mismatch::run_as_script conversion conversion::main
}
