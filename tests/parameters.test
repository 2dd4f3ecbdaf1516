# Bad parameters: the mirror probe cases, length and count reading, bounds and the kit's model bins.
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung

set probe [file join tests cases mirror_probe]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tunrung-parameters-[pid]]
file delete -force $scratch

proc plan_error {parameters} {
    if {[catch {tunrung::plan $parameters} message]} {return $message}
    return "no error"
}
set good {generator mirror cell m1 device nfet_01v8 w 1.0 l 4.0 fingers {IN 4 OUT 4}}
proc with {args} {
    set p $::good
    foreach {key value} $args {
        if {$value eq "-"} {dict unset p $key} else {dict set p $key $value}
    }
    return $p
}

# Each probe file fails in tunrung::build before Magic is needed, with a message that begins with the
# file's path, and takes the cell's old views with it.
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
foreach {name expected} {
    names_differ_in_case    "the key 'fingers' names IN and in, which differ only in case"
    rail_in_lower_case      "the key 'fingers' names vss, which is the rail VSS"
    key_given_twice         "line 8: the key 'w' is given again (first on line 5)"
    finger_named_twice      "the key 'fingers' names IN twice"
    w_beyond_bins           "the key 'w' (1e6 um) is above the kit's largest model bin of 100 um for nfet_01v8"
    w_past_bins             "the key 'w' (100.005 um) is above the kit's largest model bin of 100 um for pfet_01v8"
    l_past_bins             "the key 'l' (100.005 um) is above the kit's largest model bin of 100 um for nfet_01v8"
    fingers_absurd          "the keys 'fingers' and 'dummies' give a row of 200002 fingers, more than the 256 *"
    dummies_absurd          "the keys 'fingers' and 'dummies' give a row of 200008 fingers, more than the 256 *"
    w_infinite              "the key 'w' must be a positive length in um, not 'Inf'"
    l_not_a_number          "the key 'l' must be a positive length in um, not 'NaN'"
    w_hexadecimal           "the key 'w' must be a positive length in um, not '0x1'"
    w_astronomical          "the key 'w' (1e300 um) is above the kit's largest model bin of 100 um for nfet_01v8"
    w_off_grid              "the key 'w' (0.8003 um) is not on the 0.005 um grid"
    w_negative              "the key 'w' must be a positive length in um, not '-0.8'"
    l_garbled               "the key 'l' must be a positive length in um, not 'nine'"
    l_missing               "the key 'l' is missing"
    device_not_in_kit       "the key 'device' names an unknown device 'nokit_01v8' *"
    fingers_odd             "the key 'fingers' gives IN '3' fingers, not an even count of at least 2"
    dummies_hexadecimal     "the key 'dummies' must be a whole number of at least 0, not '0x2'"
    key_unknown             "unknown key 'width' *"
    cell_not_file_name      "the key 'cell' is 'other_cell', not the file's name 'cell_not_file_name'"
    empty                   "the file holds no keys"
    comment_only            "the file holds no keys"
    unclosed_brace          "line 7: the brace or quote that opens here is never closed"
    stray_brace             "line 7: cannot read 'fingers *' as a key and a value (list element in braces *"
    key_without_value       "line 8: the key 'dummies' has no value"
    gates_net_is_device     "the key 'gates' gives OUTA the gate net OUTB, which is a device of the key 'fingers'"
    gates_net_is_rail       "the key 'gates' gives OUT the gate net vss, which is the rail VSS"
    gates_net_is_input      "the key 'gates' gives OUT the gate net IN, which is the input device"
    gates_net_is_dummy      "the key 'gates' gives OUT the gate net Dummy, which is kept for the dummies"
    gates_unknown_device    "the key 'gates' names a device 'OUTB', which the key 'fingers' does not give (it gives IN, OUT)"
    gates_on_input          "the key 'gates' names IN, the input device, whose gates are its drain"
    gates_garbled           "the key 'gates' must name one device and its gate net, such as {OUT GATE}, not 'OUT'"
    gates_short_gate        "the key 'gates' needs the key 'l' to be at least 0.55 um, so that the gate contact of GATE\
                             over a finger of OUT clears the stripes beside it, not 0.545 um"
} {
    test parameters-probe-$name "the probe case $name stops the build, names its file and leaves no view" -body {
        set path [file join $probe $name.params]
        set build [file join $scratch probe]
        plant_stale_views $build $name
        set status [catch {tunrung::build $path $build} message]
        list $status [string match [string map {\[ \\\[ \] \\\]} "$path: $expected"] $message] \
            [views_left $build $name]
    } -result {1 1 {}} -cleanup {
        file delete -force [file join $scratch probe]
    }
}
test parameters-probe-missing-file {a parameter file that does not exist is named} -body {
    set path [file join $probe no_such_cell.params]
    set build [file join $scratch probe]
    plant_stale_views $build no_such_cell
    list [catch {tunrung::build $path $build} message] $message [views_left $build no_such_cell]
} -result [list 1 "[file join $probe no_such_cell.params]: cannot read the parameter file" {}] -cleanup {
    file delete -force [file join $scratch probe]
}
test parameters-probe-folder-in-place {a folder where a view belongs stops the build} -body {
    set path [file join $probe stale_views.params]
    set build [file join $scratch probe]
    file mkdir [file join $build lef stale_views.lef]
    list [catch {tunrung::build $path $build} message] $message
} -result [list 1 "[file join $probe stale_views.params]: [file join $scratch probe lef stale_views.lef] is a\
    folder, where the lef view belongs"] -cleanup {
    file delete -force [file join $scratch probe]
}

# probe cases that must plan, with the plain file as the reference
proc probe_plan {name} {
    set path [file join $::probe $name.params]
    return [tunrung::plan [tunrung::params::read_file $path] $path]
}
test parameters-probe-byte-order-mark {a file that starts with a byte-order mark reads as without one} -body {
    set text [tunrung::params::read_file [file join $probe byte_order_mark.params]]
    list [lrange $text 0 1] [dict get [tunrung::plan $text] cell]
} -result {{generator mirror} byte_order_mark}
test parameters-probe-signal-named-ground {a pFET output named VSS is a signal, VDD the power rail} -body {
    dict get [probe_plan signal_named_ground] supplies
} -result {VDD power}
test parameters-probe-signal-named-power {an nFET output named VDD is a signal, VSS the ground rail} -body {
    dict get [probe_plan signal_named_power] supplies
} -result {VSS ground}
test parameters-messages-name-cell {without a file the messages begin with the cell} -body {
    plan_error [with w 0.8003]
} -result "m1: the key 'w' (0.8003 um) is not on the 0.005 um grid"
test parameters-not-a-list {a parameter list of odd length fails} -body {
    plan_error {generator mirror cell}
} -result "the parameters: not a list of keys and values"
test parameters-twice-in-list {a key given twice in a dictionary's list fails} -body {
    plan_error [concat $good {w 2.0}]
} -result "m1: the key 'w' is given twice"

# lengths as decimal digits
foreach {name value nm} {
    plain        0.8                    800
    leading-dot  .8                     800
    trailing-dot 5.                     5000
    plus         +0.8                   800
    exponent     8e-1                   800
    exponent-up  0.0008E3               800
    long-zeros   0.800000000000000000   800
    at-wmax      100                    100000
    at-wmax-exp  1e2                    100000
} {
    test parameters-length-$name "the width '$value' reads as $nm nm" -body {
        dict get [tunrung::params::check m1 [list device nfet_01v8 w $value] \
            {{device device -} {w width -}}] w
    } -result $nm
}
foreach {name value expected} {
    one-digit-past  0.80000000000000000001 "*not on the 0.005 um grid"
    tiny            1e-300                 "*not on the 0.005 um grid"
    huge-exponent   1e9999999              "*exponent out of any range"
    past-wmax       100.0000001            "*above the kit's largest model bin*"
    octal-looking   0o7                    "*positive length*"
    zero            0.000                  "*positive length*"
    empty           {}                     "*positive length*"
    two-points      0.8.0                  "*positive length*"
    spaces          { 0.8}                 "*positive length*"
    underscore      1_0                    "*positive length*"
    exponent-alone  e3                     "*positive length*"
} {
    test parameters-length-$name "the width '$value' is rejected" -body {
        catch {tunrung::params::check m1 [list device nfet_01v8 w $value] {{device device -} {w width -}}} message
        set message
    } -match glob -result $expected
}
test parameters-length-no-bound {a length without a bound is refused beyond a chip's size} -body {
    catch {tunrung::params::nanometres m1 tap_pitch 1e9} message
    set message
} -result "m1: the key 'tap_pitch' (1e9 um) is beyond the size of any chip"
test parameters-length-least {a length below its least value is named} -body {
    catch {tunrung::params::convert m1 tap_pitch length 0.5 600} message
    set message
} -result "m1: the key 'tap_pitch' (0.5 um) is below 0.6 um"

# counts
test parameters-count-leading-zero {a count with a leading zero is decimal, not octal} -body {
    tunrung::params::convert m1 dummies count 010
} -result 10
foreach {name value} {hexadecimal 0x2 negative -1 fraction 2.0 word two empty {}} {
    test parameters-count-$name "the count '$value' is rejected" -body {
        catch {tunrung::params::convert m1 dummies count $value} message
        set message
    } -match glob -result "m1: the key 'dummies' must be a whole number*"
}
test parameters-count-most {a count past its most is rejected, the most itself passes} -body {
    list [tunrung::params::convert m1 n count 8 1 8] [catch {tunrung::params::convert m1 n count 9 1 8} message] \
        $message
} -result {8 1 {m1: the key 'n' must be at most 8, not 9}}
test parameters-fingers-word-count {a finger count that is no number is named} -body {
    plan_error [with fingers {IN 4 OUT four}]
} -result "m1: the key 'fingers' gives OUT 'four', not a whole number"
test parameters-fingers-hexadecimal {a finger count in hexadecimal is rejected} -body {
    plan_error [with fingers {IN 0x4 OUT 4}]
} -result "m1: the key 'fingers' gives IN '0x4', not a whole number"
test parameters-fingers-case-either-order {names that differ in case are found in either order} -body {
    list [plan_error [with fingers {out 4 IN 4 OUT 4}]] [plan_error [with fingers {OUT 4 IN 4 out 4}]]
} -result {{m1: the key 'fingers' names out and OUT, which differ only in case}\
    {m1: the key 'fingers' names OUT and out, which differ only in case}}
test parameters-fingers-dummy-either-case {a device named like the dummies in any case is rejected} -body {
    list [plan_error [with fingers {IN 4 dummy 4}]] [plan_error [with fingers {DUMMY 4 IN 4}]]
} -result {{m1: the key 'fingers' names a device 'dummy', which is kept for the dummies}\
    {m1: the key 'fingers' names a device 'DUMMY', which is kept for the dummies}}
test parameters-fingers-dummy-numbered {a device named like a numbered dummy plans, its instances apart} -body {
    lsort [lmap device [dict get [tunrung::plan [with fingers {IN 4 dummy1 4}]] subckt devices] {lindex $device 0}]
} -result {DUMMY_1 DUMMY_2 IN_1 IN_2 IN_3 IN_4 dummy1_1 dummy1_2 dummy1_3 dummy1_4}

# the sizes at and just past the kit's model bins
test parameters-bins-at-most {w and l at the kit's largest model bin plan} -body {
    dict get [tunrung::plan [with w 100 l 100 fingers {IN 2 OUT 4}]] cell
} -result m1
test parameters-bins-l-past {l one grid step past the largest bin is rejected} -body {
    plan_error [with l 100.005]
} -result "m1: the key 'l' (100.005 um) is above the kit's largest model bin of 100 um for nfet_01v8"

# fingers in a row
test parameters-row-at-most {a row of 256 fingers, dummies included, plans} -body {
    llength [dict get [tunrung::plan [with l 0.15 fingers {IN 128 OUT 126}]] record]
} -result 512
test parameters-row-past {a row of 258 fingers is rejected} -body {
    plan_error [with fingers {IN 128 OUT 126} dummies 2]
} -result "m1: the keys 'fingers' and 'dummies' give a row of 258 fingers, more than the 256 that a row may hold"
test parameters-rows-split {two rows hold twice the fingers of one} -body {
    list [llength [dict get [tunrung::plan [with l 0.15 rows 2 fingers {IN 252 OUT 256}]] record]] \
        [plan_error [with l 0.15 rows 2 fingers {IN 256 OUT 256}]]
} -result {1024 {m1: the keys 'fingers' and 'dummies' give a row of 258 fingers, more than the 256 that a row may hold}}

# the written SPICE, which does not tell upper from lower case
test parameters-spice-port-twice {a subcircuit that would name a port twice in SPICE fails} -body {
    set plan [dict create cell c properties {tunrung_generator mirror} subckt {ports {IN in VSS}
        devices {{IN1 {IN IN VSS VSS} sky130_fd_pr__nfet_01v8 800 9000}}}]
    catch {tunrung::spice_text $plan} message
    set message
} -result "c: the subcircuit would name in twice"
test parameters-spice-instance-twice {a subcircuit that would name an instance twice in SPICE fails} -body {
    set plan [dict create cell c properties {tunrung_generator mirror} subckt {ports {IN VSS}
        devices {{IN1 {IN IN VSS VSS} sky130_fd_pr__nfet_01v8 800 9000}
                 {in1 {IN IN VSS VSS} sky130_fd_pr__nfet_01v8 800 9000}}}]
    catch {tunrung::spice_text $plan} message
    set message
} -result "c: the subcircuit would name Xin1 twice"
test parameters-plan-without-supplies {a plan that names no supply ports is not painted} -body {
    catch {tunrung::draw::paint_cell {cell c shapes {} ports {} properties {}}} message
    set message
} -result "c: the plan does not name its supply ports"

# the kit's model bins
proc kit_model_file {device} {
    # follow the kit's tt corner file in libs.tech to the device's model file
    set corner [file join $::env(PDK_ROOT) sky130A libs.tech ngspice corners tt.spice]
    set f [open $corner]
    set text [read $f]
    close $f
    if {![regexp "\\.include \"(\[^\"\]*sky130_fd_pr__${device}__tt\\.\[a-z0-9\]+\\.spice)\"" $text -> path]} {
        error "$corner includes no tt model file of $device"
    }
    set path [file normalize [file join [file dirname $corner] $path]]
    set f [open $path]
    set text [read $f]
    close $f
    # a corner file may include the model file itself
    if {[regexp "\\.include \"(sky130_fd_pr__${device}__tt\\.pm3\\.spice)\"" $text -> inner]} {
        set f [open [file join [file dirname $path] $inner]]
        set text [read $f]
        close $f
    }
    return $text
}
foreach device {nfet_01v8 pfet_01v8} {
    test parameters-kit-bins-$device "the largest w and l of $device are the kit's model bin edges" -body {
        set limits [tunrung::rules::device $device]
        set bins [tunrung::rules::model_bins [kit_model_file $device]]
        set cover [tunrung::rules::bin_cover $bins [dict get $limits lmin] [dict get $limits wmin]]
        expr {$cover eq [list [dict get $limits lmax] [dict get $limits wmax]] ? "agree" : "kit $cover"}
    } -result agree
}
set two_bins ".model m.0 nmos\n+ lmin = 1.5e-07 lmax = 1.0e-06 wmin = 4.2e-07 wmax = 1.0e-06\n+ level = 54\n\
.model m.1 nmos\n+ lmin = 1.0e-06 lmax = 2.0e-06 wmin = 4.2e-07 wmax = 1.0e-06\n"
test parameters-bins-read {bins read as edges in nm} -body {
    tunrung::rules::model_bins $two_bins
} -result {{150 1000 420 1000} {1000 2000 420 1000}}
test parameters-bins-order {the cover does not depend on the order of the bins} -body {
    set bins [tunrung::rules::model_bins $two_bins]
    list [tunrung::rules::bin_cover $bins 150 420] [tunrung::rules::bin_cover [lreverse $bins] 150 420]
} -result {{2000 1000} {2000 1000}}
test parameters-bins-gap {a gap between bins fails with its place} -body {
    set bins {{150 1000 420 1000} {1005 2000 420 1000}}
    catch {tunrung::rules::bin_cover $bins 150 420} message
    set message
} -result "model bins: no bin covers l 1.0025 um and w 0.71 um"
test parameters-bins-missing-edge {a model without wmax fails} -body {
    catch {tunrung::rules::model_bins ".model m.0 nmos\n+ lmin = 1e-7 lmax = 1e-6 wmin = 4e-7\n"} message
    set message
} -result "model bins: a model has no wmax"
test parameters-bins-garbled {a bin edge that is no number fails} -body {
    catch {tunrung::rules::model_bins ".model m.0 nmos\n+ lmin = 1e-7 lmax = x wmin = 4e-7 wmax = 1e-6\n"} message
    set message
} -result "model bins: the lmax 'x' is not a number"
test parameters-bins-none {a text without models fails} -body {
    catch {tunrung::rules::model_bins "* no models\n"} message
    set message
} -result "model bins: no .model in the text"

file delete -force $scratch
cleanupTests
