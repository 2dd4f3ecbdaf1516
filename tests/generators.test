# Generator parameters, placement record, guard ring pitch and the written SPICE.
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung

set good {generator mirror cell m1 device nfet_01v8 w 1.0 l 4.0 fingers {IN 4 OUT 4}}
proc with {args} {
    set p $::good
    foreach {key value} $args {
        if {$value eq "-"} {dict unset p $key} else {dict set p $key $value}
    }
    return $p
}
proc plan_error {parameters} {
    if {[catch {tunrung::plan $parameters} message]} {return $message}
    return "no error"
}

# parameter dictionaries
test generators-params-1 {the good dictionary plans} -body {
    dict get [tunrung::plan $good] cell
} -result m1
foreach key {generator cell device w l fingers} {
    test generators-params-missing-$key "a missing $key is named" -body {
        plan_error [with $key -]
    } -match glob -result "*'$key'*missing*"
}
test generators-params-unknown-key {an unknown key is named} -body {
    plan_error [with width 1.0]
} -match glob -result "*unknown key 'width'*"
test generators-params-unknown-device {an unknown device is rejected} -body {
    plan_error [with device nfet_99]
} -match glob -result "m1: the key 'device' names an unknown device 'nfet_99'*"
test generators-params-unknown-generator {an unknown generator is rejected} -body {
    plan_error [with generator spiral]
} -match glob -result "*'generator'*spiral*"
test generators-params-w-at-minimum {w at the kit's minimum plans} -body {
    dict get [tunrung::plan [with w 0.42]] cell
} -result m1
test generators-params-w-below-minimum {w one grid step below the minimum is rejected} -body {
    plan_error [with w 0.415]
} -match glob -result "*'w'*below the kit's minimum*"
test generators-params-l-at-minimum {l at the kit's minimum plans} -body {
    dict get [tunrung::plan [with l 0.15]] cell
} -result m1
test generators-params-l-below-minimum {l one grid step below the minimum is rejected} -body {
    plan_error [with l 0.145]
} -match glob -result "*'l'*below the kit's minimum*"
test generators-params-off-grid {a length off the 5 nm grid is rejected} -body {
    plan_error [with w 1.002]
} -match glob -result "*'w'*not on the 0.005 um grid*"
test generators-params-garbled-length {a length that is not a number is rejected} -body {
    plan_error [with l four]
} -match glob -result "*'l'*positive length*"
test generators-params-odd-fingers {an odd finger count is rejected} -body {
    plan_error [with fingers {IN 3 OUT 4}]
} -match glob -result "*'fingers'*IN*even*"
test generators-params-two-odd-pairs {two devices with odd pair counts cannot be split} -body {
    plan_error [with fingers {IN 2 OUT 6}]
} -match glob -result "*'fingers'*IN and OUT*odd number of finger pairs*"
test generators-params-one-odd-pair {one device with an odd pair count plans} -body {
    dict get [tunrung::plan [with fingers {IN 2 OUT 4}]] record
} -result {dummy 2290.0 OUT 6580.0 OUT 10870.0 IN 15160.0 IN 19450.0 OUT 23740.0 OUT 28030.0 dummy 32320.0}
test generators-params-garbled-fingers {a finger list that is no dictionary is rejected} -body {
    plan_error [with fingers {IN 4 OUT}]
} -match glob -result "*'fingers'*list of names and counts*"
test generators-params-rail-as-device {the rail cannot be a device} -body {
    plan_error [with fingers {IN 4 VSS 4}]
} -match glob -result "*'fingers'*rail VSS*"
test generators-params-device-named-dummy {a device cannot take the dummies' name} -body {
    plan_error [with fingers {IN 4 Dummy 4}]
} -match glob -result "*'fingers'*'Dummy'*kept for the dummies*"
test generators-params-no-dummies {a row without dummies is rejected} -body {
    plan_error [with dummies 0]
} -match glob -result "*'dummies'*at least 1*"
test generators-params-pitch-at-minimum {the least tap pitch plans} -body {
    dict get [tunrung::plan [with tap_pitch 0.69]] cell
} -result m1
test generators-params-pitch-below-minimum {a tap pitch one step tighter is rejected} -body {
    plan_error [with tap_pitch 0.685]
} -match glob -result "*'tap_pitch' (0.685 um) is below 0.69 um*"

set files [makeDirectory params]
test generators-params-file-missing {a missing parameter file fails} -body {
    catch {tunrung::params::read_file [file join $files none.params]} message
    set message
} -match glob -result "*none.params: cannot read*"
test generators-params-file-garbled {a parameter file that is no dictionary fails} -body {
    set path [makeFile "generator mirror\ncell\n" broken.params $files]
    catch {tunrung::params::read_file $path} message
    set message
} -match glob -result "*broken.params: line 2: the key 'cell' has no value"

# placement record
proc moved {record from to} {
    # swap the owners of two fingers, keeping the positions
    set owner [lindex $record [expr {2 * $from}]]
    lset record [expr {2 * $from}] [lindex $record [expr {2 * $to}]]
    lset record [expr {2 * $to}] $owner
    return $record
}
proc built_record {cell} {
    return [tunrung::fingers::read_record [file join $::root build mag $cell.mag]]
}
test generators-centroid-built {the built 2 uA mirror is common-centroid} -body {
    tunrung::fingers::check_centroid [built_record mirror_1to1_2u]
} -result 0.0
test generators-centroid-built-devices {the built record has 4 fingers each and a dummy at each end} -body {
    set record [built_record mirror_1to1_2u]
    list [lindex $record 0] [lindex $record end-1] [llength [lsearch -all $record IN]] \
        [llength [lsearch -all $record OUT]]
} -result {dummy dummy 4 4}
test generators-centroid-moved {a copy with one finger moved fails} -body {
    set record [moved [built_record mirror_1to1_2u] 2 3]
    catch {tunrung::fingers::check_centroid $record} message
    set message
} -match glob -result "centroids differ by *"
test generators-centroid-at-grid {centroids one grid step apart pass} -body {
    tunrung::fingers::check_centroid {A 0 A 10 B 5 B 10}
} -result 2.5
test generators-centroid-past-grid {centroids just over one grid step apart fail} -body {
    catch {tunrung::fingers::check_centroid {A 0 A 10 B 5 B 16}} message
    set message
} -match glob -result "centroids differ by 5.5 nm*"
test generators-centroid-order {the spread is the same whichever device comes first} -body {
    list [tunrung::fingers::centroid_spread {A 0 B 30 C 90}] [tunrung::fingers::centroid_spread {C 90 B 30 A 0}]
} -result {90.0 90.0}
test generators-centroid-garbled {a position that is no number fails} -body {
    catch {tunrung::fingers::check_centroid {A 0 B x}} message
    set message
} -match glob -result "*not a number*"
test generators-centroid-odd-list {a record of odd length fails} -body {
    catch {tunrung::fingers::check_centroid {A 0 B}} message
    set message
} -match glob -result "*not a list of owners and positions*"
test generators-centroid-only-dummies {a record with only dummies fails} -body {
    catch {tunrung::fingers::check_centroid {dummy 0 dummy 10}} message
    set message
} -match glob -result "*no matched device*"
test generators-record-missing {a cell without a placement record fails} -body {
    set path [makeFile "magic\ntech sky130A\n<< end >>\n" bare.mag $files]
    catch {tunrung::fingers::read_record $path} message
    set message
} -match glob -result "*has no tunrung_fingers record"
test generators-placement-command {the placement check fails on a record with one finger moved} -body {
    set x_record [built_record mirror_1to1_2u]
    set y_record [tunrung::fingers::read_record [file join $root build mag mirror_1to1_2u.mag] tunrung_fingers_y]
    set text [string map [list $x_record [moved $x_record 2 3] $y_record [moved $y_record 2 3]] \
        [exec cat [file join $root build mag mirror_1to1_2u.mag]]]
    set path [makeFile $text moved.mag $files]
    list [catch {exec tclsh [file join $root checks placement.tcl] $path} message] \
        [string match "*off centroid*" $message]
} -result {1 1}

# guard ring pitch
foreach {name pitch box} {
    small 1000 {0 0 3000 2000}
    wide 1000 {0 0 44000 5000}
    tight 690 {0 0 2500 2700}
    least 690 {0 0 1000 1005}
    odd 770 {-1235 415 9875 3330}
} {
    test generators-ring-pitch-$name "the ring's largest tap gap is within its stated pitch ($name)" -body {
        set ring [tunrung::guard_ring::plan ptap $pitch {*}$box]
        set gap [tunrung::guard_ring::largest_gap [dict get $ring contacts] [dict get $ring centre_line]]
        expr {$gap <= $pitch && $gap > $pitch / 2}
    } -result 1
}
test generators-ring-pitch-built {the built mirror's ring keeps its stated 1 um pitch} -body {
    set plan [tunrung::plan [tunrung::params::read_file [file join $root primitives mirror_1to1_2u.params]]]
    set ring [dict get $plan ring]
    tunrung::guard_ring::largest_gap [dict get $ring contacts] [dict get $ring centre_line]
} -match regexp -result {^(9[0-9][0-9]|1000)(\.0)?$}
test generators-ring-gap-order {the largest gap does not depend on the order of contacts} -body {
    set line {0 0 100 100}
    set contacts {{0 0} {60 0} {100 0} {100 100} {0 100}}
    list [tunrung::guard_ring::largest_gap $contacts $line] \
        [tunrung::guard_ring::largest_gap [lreverse $contacts] $line]
} -result {100 100}
test generators-ring-gap-past {a gap one step past the pitch is found} -body {
    set line {0 0 1000 1000}
    set contacts {{0 0} {500 0} {1000 0} {1000 500} {1000 1000} {495 1000} {0 1000} {0 500}}
    tunrung::guard_ring::largest_gap $contacts $line
} -result 505
test generators-ring-gap-off-line {a contact off the centre line fails} -body {
    catch {tunrung::guard_ring::largest_gap {{0 0} {50 20}} {0 0 100 100}} message
    set message
} -match glob -result "*off the ring's centre line*"
test generators-ring-gap-garbled {a garbled contact fails} -body {
    catch {tunrung::guard_ring::largest_gap {{0 0} {x 0}} {0 0 100 100}} message
    set message
} -match glob -result "*not a pair of numbers*"
test generators-ring-spacing {contacts on a ring at the least pitch stay a contact pitch apart} -body {
    set ring [tunrung::guard_ring::plan ptap 690 0 0 1000 1005]
    set least 1000000
    foreach a [dict get $ring contacts] {
        foreach b [dict get $ring contacts] {
            if {$a eq $b} continue
            set d [expr {max(abs([lindex $a 0] - [lindex $b 0]), abs([lindex $a 1] - [lindex $b 1]))}]
            set least [expr {min($least, $d)}]
        }
    }
    expr {$least >= 340}
} -result 1
test generators-ring-short-side {a side too short for two contacts a contact pitch apart fails} -body {
    catch {tunrung::guard_ring::positions 0 335 690} message
    set message
} -match glob -result "*cannot hold contacts*"
test generators-ring-ntap-well {an ntap ring sits in an n-well that encloses it} -body {
    set ring [tunrung::guard_ring::plan ntap 1000 0 0 3000 2000]
    lsearch -inline -index 0 [dict get $ring shapes] nwell
} -result {nwell -590 -590 3590 2590}

# written SPICE against the parameters
proc built_subckt {cell} {
    set f [open [file join $::root build spice $cell.spice]]
    set text [read $f]
    close $f
    return [tunrung::read_subckt $text]
}
# What a cell's subcircuit must hold, worked out from its parameters alone.
proc expected_subckt {p} {
    set rail [dict get [tunrung::rules::device [dict get $p device]] rail]
    set rows [expr {[dict exists $p rows] ? [dict get $p rows] : 1}]
    set dummies [expr {[dict exists $p dummies] ? [dict get $p dummies] : 1}]
    set counts [dict create DUMMY [expr {2 * $dummies * $rows}]]
    set pins [dict create DUMMY [list $rail $rail $rail $rail]]
    if {[dict get $p generator] eq "mirror"} {
        set fingers [dict get $p fingers]
        set input [lindex [dict keys $fingers] 0]
        set ports [concat [dict keys $fingers] $rail]
        dict for {net count} $fingers {
            dict set counts $net $count
            dict set pins $net [list $net $input $rail $rail]
        }
        if {[dict exists $p gates]} {
            lassign [dict get $p gates] gated gate_net
            set ports [linsert $ports end-1 $gate_net]
            dict set pins $gated [list $gated $gate_net $rail $rail]
        }
    } elseif {[dict get $p shared] eq "source"} {
        set ports [list DA DB GA GB S $rail]
        dict set pins A [list DA GA S $rail]
        dict set pins B [list DB GB S $rail]
    } else {
        set ports [list SA SB GA GB D $rail]
        dict set pins A [list D GA SA $rail]
        dict set pins B [list D GB SB $rail]
    }
    if {[dict get $p generator] eq "pair"} {
        dict set counts A [dict get $p fingers]
        dict set counts B [dict get $p fingers]
    }
    return [dict create ports $ports counts $counts pins $pins]
}
# the row generators' cells; tests/cap_array.test and tests/res_array.test read back the array cells
foreach path [lsort [glob [file join $root primitives *.params]]] {
    set cell [file rootname [file tail $path]]
    if {[dict get [tunrung::params::read_file $path] generator] ni {mirror pair}} continue
    test generators-spice-$cell "the SPICE of $cell has the parameters' ports, devices, pins and sizes" -body {
        set p [tunrung::params::read_file [file join $root primitives $cell.params]]
        set expected [expected_subckt $p]
        set subckt [built_subckt $cell]
        set problems {}
        if {[dict get $subckt ports] ne [dict get $expected ports]} {
            lappend problems "ports [dict get $subckt ports]"
        }
        set counts [dict create]
        dict for {name device} [dict get $subckt devices] {
            if {![regexp {^(.+)_[0-9]+$} $name -> owner] || ![dict exists $expected pins $owner]} {
                lappend problems "unexpected device $name"
                continue
            }
            dict incr counts $owner
            if {[dict get $device pins] ne [dict get $expected pins $owner]} {
                lappend problems "$name pins [dict get $device pins]"
            }
            if {[dict get $device w] != [dict get $p w] || [dict get $device l] != [dict get $p l]} {
                lappend problems "$name size"
            }
            if {[dict get $device model] ne "sky130_fd_pr__[dict get $p device]"} {
                lappend problems "$name model"
            }
        }
        dict for {owner count} [dict get $expected counts] {
            set found [expr {[dict exists $counts $owner] ? [dict get $counts $owner] : 0}]
            if {$found != $count} {lappend problems "$owner has $found fingers, not $count"}
        }
        set problems
    } -result {}
}
# a device with its gates on a net of its own
test generators-gates-ports {the gate net is a port between the devices and the rail} -body {
    dict get [tunrung::plan [with gates {OUT GATE}]] subckt ports
} -result {IN OUT GATE VSS}
test generators-gates-pins {the gated fingers take the gate net, the input's fingers stay diodes} -body {
    set pins [dict create]
    foreach device [dict get [tunrung::plan [with gates {OUT GATE}]] subckt devices] {
        regexp {^(.+)_[0-9]+$} [lindex $device 0] -> owner
        dict set pins $owner [lindex $device 1]
    }
    lsort -stride 2 $pins
} -result {DUMMY {VSS VSS VSS VSS} IN {IN IN VSS VSS} OUT {OUT GATE VSS VSS}}
test generators-gates-third-device {a third device keeps its gates on the input} -body {
    set pins [dict create]
    foreach device [dict get [tunrung::plan [with fingers {IN 4 OUTA 4 OUTB 4} gates {OUTB G}]] subckt devices] {
        regexp {^(.+)_[0-9]+$} [lindex $device 0] -> owner
        dict set pins $owner [lrange [lindex $device 1] 0 1]
    }
    list [dict get $pins OUTA] [dict get $pins OUTB]
} -result {{OUTA IN} {OUTB G}}
test generators-gates-least-length {the least gate length for a gated device plans} -body {
    dict get [tunrung::plan [with l 0.55 gates {OUT GATE}]] cell
} -result m1
test generators-gates-short-length {a gate length one grid step shorter is refused} -body {
    plan_error [with l 0.545 gates {OUT GATE}]
} -match glob -result "m1: the key 'gates' needs the key 'l' to be at least 0.55 um*not 0.545 um"
test generators-gates-bus-below {the gate net's port lies below the row, the others above it} -body {
    set ports [dict get [tunrung::plan [with gates {OUT GATE}]] ports]
    lmap port $ports {list [lindex $port 0] [expr {[lindex $port 5] < 0 ? "below" : "above"}]}
} -result {{IN above} {OUT above} {GATE below} {VSS above}}
test generators-gates-two-rows-joined {in two rows the gate net has a bus beyond each row, joined on the right} -body {
    set plan [tunrung::plan [with fingers {IN 4 OUT 4} rows 2 gates {OUT GATE}]]
    set tops [lmap port [dict get $plan ports] {lindex $port 5}]
    lassign [lsearch -inline -index 0 [dict get $plan ports] GATE] name layer left bottom right top
    set bars {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "m1" && $x2 == $right && $x2 - $x1 == $tunrung::rules::bus_height} {
            lappend bars [list [expr {$y1 == $bottom}] [expr {$y2 > [tcl::mathfunc::max {*}$tops]}]]
        }
    }
    set bars
} -result {{1 1}}
test generators-gates-unchanged {a mirror without the key plans as before} -body {
    set plain [tunrung::plan $good]
    set empty [tunrung::plan [with gates {}]]
    lmap key {shapes ports subckt record} {expr {[dict get $plain $key] eq [dict get $empty $key]}}
} -result {1 1 1 1}

test generators-spice-garbled {a garbled device line fails} -body {
    catch {tunrung::read_subckt ".subckt c A B\nXA1 A B sky130_fd_pr__nfet_01v8 w=1\n.ends"} message
    set message
} -match glob -result "*cannot read the line*"
test generators-spice-unfinished {a subcircuit without .ends fails} -body {
    catch {tunrung::read_subckt ".subckt c A B\nXA1 A B B B m w=1 l=1\n"} message
    set message
} -match glob -result "*no complete subcircuit*"
test generators-spice-size-not-number {a size that is no number fails} -body {
    catch {tunrung::read_subckt ".subckt c A B\nXA1 A B B B m w=1u l=1\n.ends"} message
    set message
} -match glob -result "*not numbers*"

cleanupTests
