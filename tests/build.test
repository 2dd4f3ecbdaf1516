# Builds run as the Makefile runs them, into a scratch folder: what a failed build leaves, and the LEF's pin use.
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung

set probe [file join $root tests cases mirror_probe]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tunrung-build-[pid]]
file delete -force $scratch
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Returns the exit status and the line that build_cell.tcl prints on failure.
proc build_cell {project parameters build} {
    set ::env(TUNRUNG_PARAMETERS) $parameters
    set ::env(TUNRUNG_BUILD) $build
    set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc \
        [file join $project generators build_cell.tcl] < /dev/null 2>@1} output]
    unset ::env(TUNRUNG_PARAMETERS) ::env(TUNRUNG_BUILD)
    return [list $status [lindex [regexp -all -inline -line {^tunrung: .*$} $output] end]]
}
proc views_left {build cell} {
    set left {}
    foreach path [list mag/$cell.mag spice/$cell.spice lef/$cell.lef $cell.staging] {
        if {[file exists [file join $build $path]]} {lappend left $path}
    }
    return $left
}
proc plant_stale_views {build cell} {
    foreach path [list mag/$cell.mag spice/$cell.spice lef/$cell.lef] {
        tunrung::write_text [file join $build $path] "stale view of an earlier build\n"
    }
}
proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}
# the parameter file of a probe case in its own scratch folder, with some values changed
proc probe_copy {name folder args} {
    set text [read_text [file join $::probe $name.params]]
    foreach {key value} $args {
        regsub -line "^$key\\s.*$" $text "$key $value" text
    }
    set path [file join $folder $name.params]
    tunrung::write_text $path $text
    return $path
}
# a copy of the generators with one planted fault from tests/faults
proc faulty_project {patch} {
    set project [file join $::scratch [file rootname $patch]]
    file mkdir $project
    file copy [file join $::root generators] $project
    exec patch -s -p1 -d $project -i [file join $::root tests faults $patch]
    return $project
}
# each pin's name and use in a LEF
proc pin_uses {path} {
    set uses {}
    foreach {- pin use} [regexp -all -inline {PIN (\S+)\s+DIRECTION \S+ ;\s+USE (\S+) ;} [read_text $path]] {
        lappend uses $pin $use
    }
    return $uses
}

test build-good {a probe copy of a good cell builds its three views} -body {
    set build [file join $scratch good]
    set parameters [probe_copy stale_views [file join $scratch good params]]
    lassign [build_cell $root $parameters $build] status message
    list $status [views_left $build stale_views]
} -result {0 {mag/stale_views.mag spice/stale_views.spice lef/stale_views.lef}} -cleanup {
    file delete -force [file join $scratch good]
}

test build-stale-views {a rebuild with w off the grid fails and takes the good cell's views with it} -body {
    set build [file join $scratch stale]
    set folder [file join $scratch stale params]
    set first [build_cell $root [probe_copy stale_views $folder] $build]
    set built [views_left $build stale_views]
    set parameters [probe_copy stale_views $folder w 0.8003]
    lassign [build_cell $root $parameters $build] status message
    list [lindex $first 0] [llength $built] $status $message [views_left $build stale_views]
} -result [list 0 3 1 "tunrung: [file join $scratch stale params stale_views.params]: the key 'w' (0.8003 um) is not\
    on the 0.005 um grid" {}] -cleanup {
    file delete -force [file join $scratch stale]
}

foreach {name expected} {
    names_differ_in_case "the key 'fingers' names IN and in, which differ only in case"
    rail_in_lower_case   "the key 'fingers' names vss, which is the rail VSS"
    empty                "the file holds no keys"
} {
    test build-probe-$name "Magic exits with an error on the probe case $name and leaves no view" -body {
        set build [file join $scratch probe]
        plant_stale_views $build $name
        set path [file join $probe $name.params]
        lassign [build_cell $root $path $build] status message
        list $status [expr {$message eq "tunrung: $path: $expected"}] [views_left $build $name]
    } -result {1 1 {}} -cleanup {
        file delete -force [file join $scratch probe]
    }
}

foreach {patch says} {
    build_stops_midway.patch       "the build stops after writing the layout and the LEF"
    build_stops_moving_views.patch "the build stops after moving the mag view into place"
} {
    test build-fault-[file rootname $patch] "a build that fails midway ($patch) leaves no view" -body {
        set project [faulty_project $patch]
        set build [file join $project build]
        plant_stale_views $build stale_views
        lassign [build_cell $project [probe_copy stale_views [file join $project params]] $build] status message
        list $status [string match "tunrung: *stale_views.params: $says" $message] [views_left $build stale_views]
    } -result {1 1 {}}
}

test build-no-package {Magic exits with an error when the package cannot load} -body {
    set project [file join $scratch no_package]
    file mkdir [file join $project generators]
    file copy [file join $root generators build_cell.tcl] [file join $project generators]
    lassign [build_cell $project [file join $probe stale_views.params] [file join $project build]] status message
    list $status $message
} -match glob -result {1 {tunrung: can't find package tunrung*}}

test build-no-parameter-file {Magic exits with an error when no parameter file is named} -body {
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc \
        [file join $root generators build_cell.tcl] < /dev/null 2>@1} output]
    list $status [lindex [regexp -all -inline -line {^tunrung: .*$} $output] end]
} -result {1 {tunrung: TUNRUNG_PARAMETERS names no parameter file}}

test build-byte-order-mark {a parameter file with a byte-order mark builds} -body {
    set build [file join $scratch mark]
    lassign [build_cell $root [file join $probe byte_order_mark.params] $build] status message
    list $status [views_left $build byte_order_mark]
} -result {0 {mag/byte_order_mark.mag spice/byte_order_mark.spice lef/byte_order_mark.lef}} -cleanup {
    file delete -force [file join $scratch mark]
}

foreach {name uses} {
    signal_named_ground {IN SIGNAL VSS SIGNAL VDD POWER}
    signal_named_power  {IN SIGNAL VDD SIGNAL VSS GROUND}
} {
    test build-pin-use-$name "the LEF of $name gives the rail alone a supply use" -body {
        set build [file join $scratch use]
        lassign [build_cell $root [file join $probe $name.params] $build] status message
        list $status [pin_uses [file join $build lef $name.lef]]
    } -result [list 0 $uses] -cleanup {
        file delete -force [file join $scratch use]
    }
}
test build-pin-use-committed {the committed LEFs give VSS ground and VDD power use} -body {
    list [pin_uses [file join $root views lef mirror_1to1_2u.lef]] [pin_uses [file join $root views lef pmirror_1to1_25n.lef]]
} -result {{IN SIGNAL OUT SIGNAL VSS GROUND} {IN SIGNAL OUT SIGNAL VDD POWER}}

# the Makefile on a copy of the project with one primitive
proc make_copy {} {
    set project [file join $::scratch make]
    file mkdir [file join $project primitives]
    file copy [file join $::root Makefile] [file join $::root generators] $project
    probe_copy stale_views [file join $project primitives]
    return $project
}
proc make_status {project} {
    set status [catch {exec make -C $project primitives < /dev/null 2>@1} output]
    return [list $status [lindex [regexp -all -inline -line {^tunrung: .*$} $output] end]]
}
test build-make-stale-views {make removes the views of a cell whose rebuild fails} -body {
    set project [make_copy]
    set first [make_status $project]
    set built [views_left [file join $project build] stale_views]
    probe_copy stale_views [file join $project primitives] w 0.8003
    set second [make_status $project]
    list [lindex $first 0] [llength $built] $second [views_left [file join $project build] stale_views]
} -result {0 3 {1 {tunrung: primitives/stale_views.params: the key 'w' (0.8003 um) is not on the 0.005 um grid}} {}}

file delete -force $scratch
cleanupTests
