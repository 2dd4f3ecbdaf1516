# Parameter files and dictionaries: reading and checking.

namespace eval tunrung::params {}

# A parameter file holds one key and its value a line. A braced value may run over several lines.
proc tunrung::params::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read the parameter file"
    }
    set f [open $path]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    # some editors write a byte-order mark
    if {[string index $text 0] eq "\uFEFF"} {
        set text [string range $text 1 end]
    }
    set parameters {}
    set lines [dict create]
    set chunk ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        if {$chunk eq ""} {
            set first $number
            set chunk $line
        } else {
            append chunk \n $line
        }
        if {[catch {llength $chunk} length]} {
            if {[string match "unmatched open*" $length]} continue
            error "$path: line $first: cannot read '[string trim $chunk]' as a key and a value ($length)"
        }
        set chunk [string trim $chunk]
        if {$length == 1} {
            error "$path: line $first: the key '[lindex $chunk 0]' has no value"
        }
        if {$length != 2} {
            error "$path: line $first: '$chunk' is not one key and its value"
        }
        lassign $chunk key value
        if {[dict exists $lines $key]} {
            error "$path: line $first: the key '$key' is given again (first on line [dict get $lines $key])"
        }
        dict set lines $key $first
        lappend parameters $key $value
        set chunk ""
    }
    if {$chunk ne ""} {
        error "$path: line $first: the brace or quote that opens here is never closed"
    }
    if {[llength $parameters] == 0} {
        error "$path: the file holds no keys"
    }
    return $parameters
}

# The name that messages about a parameter dictionary begin with: the given one (such as the
# parameter file's path), else the cell, else the generator.
proc tunrung::params::subject {what parameters generator} {
    if {$what ne ""} {return $what}
    if {![catch {name "" cell [dict get $parameters cell]} cell]} {
        return $cell
    }
    return $generator
}

# Keys: a list of {key kind default ?least? ?most?} where a default of "-" marks a required key.
# Least and most bound a length (in nm) or a count. The kinds width and gate_length take their bounds
# from the kit's device named by an earlier key 'device', and the kind tap_pitch from the latch-up rules.
proc tunrung::params::check {what parameters keys} {
    if {[catch {llength $parameters} length] || $length % 2} {
        error "$what: the parameters are not a list of keys and values"
    }
    set given [dict create]
    foreach {key value} $parameters {
        if {[dict exists $given $key]} {
            error "$what: the key '$key' is given twice"
        }
        dict set given $key $value
    }
    set known [lmap spec $keys {lindex $spec 0}]
    dict for {key value} $given {
        if {$key ni $known} {
            error "$what: unknown key '$key' (known: [join $known {, }])"
        }
    }
    set result [dict create]
    foreach spec $keys {
        lassign $spec key kind default least most
        if {[dict exists $given $key]} {
            set value [dict get $given $key]
        } elseif {$default eq "-"} {
            error "$what: the key '$key' is missing"
        } else {
            set value $default
        }
        switch -- $kind {
            width - gate_length {
                if {![dict exists $result device]} {
                    error "$what: the key '$key' needs the key 'device' to be checked first"
                }
                set device [dict get $result device]
                set value [device_length $what $key $kind $device $value]
            }
            default {
                set value [convert $what $key $kind $value $least $most]
            }
        }
        dict set result $key $value
    }
    return $result
}

proc tunrung::params::convert {what key kind value {least ""} {most ""}} {
    switch -- $kind {
        name {
            return [name $what $key $value]
        }
        device {
            if {[catch {tunrung::rules::device $value} message]} {
                error "$what: the key '$key' names an $message"
            }
            return $value
        }
        tap_pitch {
            # the pair's and mirror's ring, at most twice the latch-up reach (see tunrung::rows::uncovered)
            set reach $tunrung::rules::latchup_reach
            set most [expr {2 * $reach}]
            return [nanometres $what $key $value $most "above [um $most] um: the ring's contacts would leave\
                diffusion between them more than [um $reach] um from a tap (LU.2, LU.3)"]
        }
        length {
            set nm [nanometres $what $key $value $most]
            if {$least ne "" && $nm < $least} {
                error "$what: the key '$key' ([um $nm] um) is below [um $least] um"
            }
            return $nm
        }
        count {
            set count [count $what $key $value]
            if {$least ne "" && $count < $least} {
                error "$what: the key '$key' must be at least $least, not $count"
            }
            if {$most ne "" && $count > $most} {
                error "$what: the key '$key' must be at most $most, not $count"
            }
            return $count
        }
        counts {
            return [counts $what $key $value]
        }
        text {
            return $value
        }
        default {
            error "$what: the key '$key' has an unknown kind '$kind'"
        }
    }
}

proc tunrung::params::name {what key value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$what: the key '$key' must be a plain name, not '$value'"
    }
    return $value
}

# A whole number in decimal digits; Tcl would read 010 as octal and 0x10 as hexadecimal.
proc tunrung::params::count {what key value} {
    if {![regexp {^[0-9]+$} $value]} {
        error "$what: the key '$key' must be a whole number of at least 0, not '$value'"
    }
    return [decimal $value]
}

proc tunrung::params::decimal {digits} {
    set digits [string trimleft $digits 0]
    return [expr {$digits eq "" ? 0 : $digits}]
}

# A finger length or width within the kit's model bins for the device.
proc tunrung::params::device_length {what key kind device value} {
    set limits [tunrung::rules::device $device]
    if {$kind eq "width"} {
        lassign [list [dict get $limits wmin] [dict get $limits wmax]] least most
    } else {
        lassign [list [dict get $limits lmin] [dict get $limits lmax]] least most
    }
    set nm [nanometres $what $key $value $most \
        "above the kit's largest model bin of [um $most] um for $device"]
    if {$nm < $least} {
        error "$what: the key '$key' ([um $nm] um) is below the kit's minimum of [um $least] um for $device"
    }
    return $nm
}

# A dictionary of plain names and whole numbers, such as a finger list. SPICE and netgen do not tell
# upper from lower case, so two names that differ only in case are one net there.
proc tunrung::params::counts {what key value} {
    if {[catch {llength $value} length] || $length % 2 || $length == 0} {
        error "$what: the key '$key' must be a list of names and counts, not '$value'"
    }
    set result [dict create]
    set folded [dict create]
    foreach {name count} $value {
        name $what $key $name
        set lower [string tolower $name]
        if {[dict exists $folded $lower]} {
            set other [dict get $folded $lower]
            if {$other eq $name} {
                error "$what: the key '$key' names $name twice"
            }
            error "$what: the key '$key' names $other and $name, which differ only in case"
        }
        dict set folded $lower $name
        if {![regexp {^[0-9]+$} $count]} {
            error "$what: the key '$key' gives $name '$count', not a whole number"
        }
        dict set result $name [decimal $count]
    }
    return $result
}

# Reject a name that equals a reserved one (such as a rail) apart from case.
proc tunrung::params::check_reserved {what key name reserved why} {
    foreach word $reserved {
        if {[string equal -nocase $name $word]} {
            error "$what: the key '$key' names $name, which is $why"
        }
    }
}

proc tunrung::params::check_row_fingers {what count} {
    set most $tunrung::rules::row_fingers
    if {$count > $most} {
        error "$what: the keys 'fingers' and 'dummies' give a row of $count fingers, more than the $most\
               that a row may hold"
    }
}

# A length in micrometres as decimal digits, returned in nanometres on the manufacturing grid.
# The digits are checked as written, so no binary rounding can move a value on or off the grid.
proc tunrung::params::nanometres {what key value {most ""} {above ""}} {
    if {![regexp {^\+?([0-9]*)(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $value -> whole fraction exponent]
            || "$whole$fraction" eq ""} {
        error "$what: the key '$key' must be a positive length in um, not '$value'"
    }
    set digits [string trimleft "$whole$fraction" 0]
    if {$digits eq ""} {
        error "$what: the key '$key' must be a positive length in um, not '$value'"
    }
    if {$exponent eq ""} {set exponent 0}
    if {[string length $exponent] > 6} {
        error "$what: the key '$key' ($value um) has an exponent out of any range"
    }
    scan $exponent %d exponent
    # the value is digits x 10^scale nm, with places digits before the point
    set scale [expr {$exponent + 3 - [string length $fraction]}]
    set places [expr {[string length $digits] + $scale}]
    set ceiling [expr {$most ne "" ? [string length $most] : 12}]
    if {$places > $ceiling} {
        if {$most eq ""} {
            error "$what: the key '$key' ($value um) is beyond the size of any chip"
        }
        set nm $most
        set rest 1
    } elseif {$scale >= 0} {
        set nm [expr {$digits * 10 ** $scale}]
        set rest ""
    } elseif {$places <= 0} {
        set nm 0
        set rest $digits
    } else {
        set nm [string range $digits 0 [expr {$places - 1}]]
        set rest [string range $digits $places end]
    }
    set fractional [expr {[string trim $rest 0] ne ""}]
    if {$most ne "" && ($nm > $most || ($nm == $most && $fractional))} {
        if {$above eq ""} {set above "above [um $most] um"}
        error "$what: the key '$key' ($value um) is $above"
    }
    if {$fractional || $nm % $tunrung::rules::grid != 0} {
        error "$what: the key '$key' ($value um) is not on the 0.005 um grid"
    }
    return $nm
}

proc tunrung::params::um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    regsub {0+$} $text {} text
    regsub {\.$} $text {} text
    return $text
}
