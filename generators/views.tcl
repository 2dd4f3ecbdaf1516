# Views of a planned cell: the Magic layout, a SPICE subcircuit from the parameters, and a LEF.

namespace eval tunrung {}

proc tunrung::plan {parameters} {
    if {![dict exists $parameters generator]} {
        error "the key 'generator' is missing"
    }
    set generator [dict get $parameters generator]
    switch -- $generator {
        mirror {return [tunrung::mirror::plan $parameters]}
        pair {return [tunrung::pair::plan $parameters]}
        default {error "the key 'generator' names '$generator', which is not a tunrung generator"}
    }
}

proc tunrung::spice_text {plan} {
    lassign [dict get $plan subckt] cell ports devices model w l rail
    set lines [list "* $cell: written by the tunrung [dict get $plan properties tunrung_generator]\
        generator from its parameters, not extracted" ".subckt $cell [join $ports]"]
    foreach device $devices {
        lassign $device name drain gate source
        lappend lines "X$name $drain $gate $source $rail $model w=[tunrung::params::um $w]\
            l=[tunrung::params::um $l]"
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc tunrung::write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Build every view of one primitive into the build folder. Runs inside Magic.
proc tunrung::build {parameter_file build} {
    set parameters [tunrung::params::read_file $parameter_file]
    set plan [tunrung::plan $parameters]
    set cell [dict get $plan cell]
    set expected [file rootname [file tail $parameter_file]]
    if {$cell ne $expected} {
        error "$parameter_file: the key 'cell' is '$cell', not the file's name '$expected'"
    }
    foreach folder {mag spice lef} {file mkdir [file join $build $folder]}
    tunrung::write_text [file join $build spice $cell.spice] [tunrung::spice_text $plan]
    tunrung::draw::paint_cell $plan
    set here [pwd]
    cd [file join $build mag]
    save $cell
    cd [file join $build lef]
    lef write $cell
    cd $here
    return $plan
}

# Read back one subcircuit written by spice_text: its name, ports and devices with their sizes in um.
proc tunrung::read_subckt {text} {
    set name ""
    set devices [dict create]
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} continue
        if {[regexp {^\.ends} $line]} {set ended 1; continue}
        if {$name eq "" || $ended} {error "SPICE: the line '$line' is outside the subcircuit"}
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)$} $line \
                -> device d g s b model w l]} {
            error "SPICE: cannot read the line '$line'"
        }
        if {![string is double -strict $w] || ![string is double -strict $l]} {
            error "SPICE: the sizes in '$line' are not numbers"
        }
        if {[dict exists $devices $device]} {error "SPICE: the device X$device appears twice"}
        dict set devices $device [dict create pins [list $d $g $s $b] model $model w $w l $l]
    }
    if {$name eq "" || !$ended} {error "SPICE: no complete subcircuit"}
    return [dict create name $name ports $ports devices $devices]
}
