# Views of a planned cell: the Magic layout, a SPICE subcircuit from the parameters, and a LEF.

namespace eval tunrung {}

proc tunrung::plan {parameters} {
    if {![dict exists $parameters generator]} {
        error "the key 'generator' is missing"
    }
    set generator [dict get $parameters generator]
    switch -- $generator {
        mirror {return [tunrung::mirror::plan $parameters]}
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
    set errors [tunrung::draw::drc_errors]
    if {[llength $errors] > 0} {
        error "$cell: Magic finds DRC errors in the generated layout:\n[join $errors \n]"
    }
    set here [pwd]
    cd [file join $build mag]
    save $cell
    cd [file join $build lef]
    lef write $cell
    cd $here
    return $plan
}
