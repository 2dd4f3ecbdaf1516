# Parameter dictionaries: reading and checking.

namespace eval tunrung::params {}

proc tunrung::params::read_file {path} {
    if {![file readable $path]} {
        error "cannot read the parameter file '$path'"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {lappend lines $line}
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        error "$path: not a dictionary of keys and values"
    }
    return $text
}

# Keys: a list of {key kind default} where a default of "-" marks a required key.
proc tunrung::params::check {what parameters keys} {
    set known {}
    set result [dict create]
    foreach spec $keys {
        lassign $spec key kind default
        lappend known $key
        if {[dict exists $parameters $key]} {
            set value [dict get $parameters $key]
        } elseif {$default eq "-"} {
            error "$what: the key '$key' is missing"
        } else {
            set value $default
        }
        dict set result $key [convert $what $key $kind $value]
    }
    foreach key [dict keys $parameters] {
        if {$key ni $known} {
            error "$what: unknown key '$key' (known: [join $known {, }])"
        }
    }
    return $result
}

proc tunrung::params::convert {what key kind value} {
    switch -- $kind {
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$what: the key '$key' must be a plain name, not '$value'"
            }
            return $value
        }
        length {
            return [nanometres $what $key $value]
        }
        count {
            if {![string is integer -strict $value] || $value < 0} {
                error "$what: the key '$key' must be a whole number of at least 0, not '$value'"
            }
            return $value
        }
        text {
            return $value
        }
        default {
            error "$what: the key '$key' has an unknown kind '$kind'"
        }
    }
}

# A length in micrometres, returned in nanometres on the manufacturing grid.
proc tunrung::params::nanometres {what key value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what: the key '$key' must be a positive length in um, not '$value'"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6 || $nm % $tunrung::rules::grid != 0} {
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
