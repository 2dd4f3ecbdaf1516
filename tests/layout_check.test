# run: magic
# The layout check on clean, planted and nested layouts, and its readers on broken input.
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung
source [file join $root checks layout_rules.tcl]

set work [file join $root build tests layout_check]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases layout_check]
set tclsh [auto_execok tclsh]

proc mirror_plan {cell device} {
    tunrung::plan [dict create generator mirror cell $cell device $device w 1.0 l 1.0 fingers {IN 4 OUT 4}]
}

proc save_plan {plan} {
    tunrung::draw::paint_cell $plan
    set here [pwd]
    cd $::work
    save [dict get $plan cell]
    cd $here
    return [file join $::work [dict get $plan cell].mag]
}

# A parent cell with the named cells placed side by side, saved beside them.
proc save_parent {cell children} {
    load $cell -silent
    set x 0
    foreach child $children {
        box ${x}um 0um ${x}um 0um
        getcell $child
        incr x 100
    }
    set here [pwd]
    cd $::work
    save $cell
    cd $here
    return [file join $::work $cell.mag]
}

proc run_check {args} {
    set status [catch {exec $::tclsh [file join $::root checks layout.tcl] {*}$args 2>@1} output]
    return "status $status\n$output"
}

proc gate_positions {plan owner} {
    set result {}
    foreach {who x} [dict get $plan record] {
        if {$who eq $owner} {lappend result $x}
    }
    return $result
}

# Shapes of one layer whose x range holds the position, and that are as wide as the given width, if any.
proc shapes_at {plan layer x {width ""}} {
    set result {}
    foreach shape [dict get $plan shapes] {
        lassign $shape kind x1 y1 x2 y2
        if {$kind ne $layer || $x <= $x1 || $x >= $x2} continue
        if {$width ne "" && $x2 - $x1 != $width} continue
        lappend result $shape
    }
    return $result
}

proc without {plan shapes} {
    set kept {}
    foreach shape [dict get $plan shapes] {
        if {$shape ni $shapes} {lappend kept $shape}
    }
    dict set plan shapes $kept
    return $plan
}

# Move the gates of some fingers sideways by the given nanometres each.
proc shift_gates {plan owner distances} {
    set l 1000
    set moved {}
    foreach x [gate_positions $plan $owner] distance $distances {
        if {$x eq ""} break
        foreach shape [shapes_at $plan poly $x $l] {
            lassign $shape layer x1 y1 x2 y2
            set plan [without $plan [list $shape]]
            lappend moved [list poly [expr {$x1 + $distance}] $y1 [expr {$x2 + $distance}] $y2]
        }
    }
    dict lappend plan shapes {*}$moved
    return $plan
}

# Widen the gates of some fingers upwards, which moves their centres up by half of each extension.
proc raise_gates {plan owner extensions} {
    set w 1000
    foreach x [gate_positions $plan $owner] extension $extensions {
        if {$x eq ""} break
        set left [expr {round($x - 500)}]
        dict lappend plan shapes [list ndiff $left $w [expr {$left + 1000}] [expr {$w + $extension}]]
    }
    return $plan
}

proc ring_side_removed {plan} {
    set ring [dict get $plan ring]
    lassign [dict get $ring centre_line] cx1 cy1 cx2 cy2
    set removed [list [lindex [dict get $ring shapes] 3]]
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "psc" && ($x1 + $x2) / 2 == $cx2 && ($y1 + $y2) / 2 > $cy1 && ($y1 + $y2) / 2 < $cy2} {
            lappend removed $shape
        }
    }
    return [without $plan $removed]
}

# clean cells
test layout-check-clean-nfet-mirror {a clean nfet mirror passes} -body {
    run_check [save_plan [mirror_plan lc_clean_n nfet_01v8]]
} -match glob -result "status 0\nlc_clean_n (cell lc_clean_n): pass, 10 fingers,*"

test layout-check-clean-pfet-mirror {a clean pfet mirror passes} -body {
    run_check [save_plan [mirror_plan lc_clean_p pfet_01v8]]
} -match glob -result "status 0\nlc_clean_p (cell lc_clean_p): pass, 10 fingers,*"

test layout-check-signed-off-mirror {the signed-off 2 uA mirror, painted from its parameters, passes} -body {
    set parameters [tunrung::params::read_file [file join $root primitives mirror_1to1_2u.params]]
    dict set parameters cell lc_mirror_1to1_2u
    run_check [save_plan [tunrung::plan $parameters]]
} -match glob -result "status 0\n*pass, 12 fingers, centroid spread 0.00 nm in x and 0.00 nm in y*"

test layout-check-gated-mirror {a mirror whose OUT gates are on a net of their own passes} -body {
    run_check [save_plan [tunrung::plan {generator mirror cell lc_gated device nfet_01v8 w 1.0 l 1.0
        fingers {IN 4 OUT 4} gates {OUT GATE}}]]
} -match glob -result "status 0\nlc_gated (cell lc_gated): pass, 10 fingers, centroid spread 0.00 nm in x*"

test layout-check-signed-off-gated-mirror {the mirror law cell, painted from its parameters, passes} -body {
    set parameters [tunrung::params::read_file [file join $root primitives mirror_1to1_25n_gate.params]]
    dict set parameters cell lc_mirror_1to1_25n_gate
    run_check [save_plan [tunrung::plan $parameters]]
} -match glob -result "status 0\n*pass, 12 fingers, centroid spread 0.00 nm in x and 0.00 nm in y*"

test layout-check-gated-centroid-x-out-10 {the gated OUT fingers moved 10 nm to the right fail} -body {
    set plan [tunrung::plan {generator mirror cell lc_gated_shift device nfet_01v8 w 1.0 l 1.0
        fingers {IN 4 OUT 4} gates {OUT GATE}}]
    run_check [save_plan [shift_gates $plan OUT {10 10 10 10}]]
} -match glob -result "status 1\n*FAIL: matched sky130_fd_pr__nfet_01v8 devices are off centroid by 10.00 nm in x*gate GATE on OUT/VSS*"

# ring
test layout-check-ring-side-missing {a ring with its right side missing fails} -body {
    run_check [save_plan [ring_side_removed [mirror_plan lc_ring_side nfet_01v8]]]
} -match glob -result "status 1\n*lc_ring_side (cell lc_ring_side): FAIL: no closed ptap ring encloses\
    10 of its 10 nfet fingers*"

test layout-check-ring-gap {a ring with a 0.3 um gap in its top side fails} -body {
    set plan [mirror_plan lc_ring_gap nfet_01v8]
    set top [lindex [dict get $plan ring shapes] 1]
    lassign $top layer x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2 / 5 * 5}]
    set cut {}
    foreach shape [dict get $plan shapes] {
        lassign $shape kind a b c d
        if {$kind eq "psc" && $b >= $y1 && $c > $middle - 150 && $a < $middle + 150} {lappend cut $shape}
    }
    set plan [without $plan [concat [list $top] $cut]]
    dict lappend plan shapes [list psd $x1 $y1 [expr {$middle - 150}] $y2] \
        [list psd [expr {$middle + 150}] $y1 $x2 $y2]
    run_check [save_plan $plan]
} -match glob -result "status 1\nlc_ring_gap (cell lc_ring_gap): FAIL: no closed ptap ring encloses\
    10 of its 10 nfet fingers*"

test layout-check-ring-wrong-kind {an ntap ring around nfets fails and says what it found} -body {
    set plan [mirror_plan lc_ring_kind nfet_01v8]
    set shapes {}
    foreach shape [dict get $plan shapes] {
        switch -- [lindex $shape 0] {
            psd {lset shape 0 nsd}
            psc {lset shape 0 nsc}
        }
        lappend shapes $shape
    }
    # n-well under the ring only, 0.18 um beyond the tap on both edges
    lassign [dict get $plan ring outer] X1 Y1 X2 Y2
    set o 180
    set i [expr {410 + 180}]
    lappend shapes [list nwell [expr {$X1 - $o}] [expr {$Y1 - $o}] [expr {$X2 + $o}] [expr {$Y1 + $i}]] \
        [list nwell [expr {$X1 - $o}] [expr {$Y2 - $i}] [expr {$X2 + $o}] [expr {$Y2 + $o}]] \
        [list nwell [expr {$X1 - $o}] [expr {$Y1 + $i}] [expr {$X1 + $i}] [expr {$Y2 - $i}]] \
        [list nwell [expr {$X2 - $i}] [expr {$Y1 + $i}] [expr {$X2 + $o}] [expr {$Y2 - $i}]]
    dict set plan shapes $shapes
    run_check [save_plan $plan]
} -match glob -result "status 1\n*FAIL: no closed ptap ring encloses 10 of its 10 nfet fingers,\
    which an ntap ring encloses instead*"

# dummies
test layout-check-right-dummy-missing {a row without its right-hand dummy fails} -body {
    set plan [mirror_plan lc_no_right_dummy nfet_01v8]
    set x [lindex [gate_positions $plan dummy] end]
    set plan [without $plan [concat [shapes_at $plan poly $x] [shapes_at $plan pc $x]]]
    run_check [save_plan $plan]
} -match glob -result "status 1\nlc_no_right_dummy (cell lc_no_right_dummy): FAIL: the row at y = *\
    has no dummy at its right end: the end finger has gate IN and diffusion IN/VSS, and the rail\
    is VSS\nlayout check:*"

test layout-check-left-dummy-missing {a row without its left-hand dummy fails} -body {
    set plan [mirror_plan lc_no_left_dummy nfet_01v8]
    set x [lindex [gate_positions $plan dummy] 0]
    set plan [without $plan [concat [shapes_at $plan poly $x] [shapes_at $plan pc $x]]]
    run_check [save_plan $plan]
} -match glob -result "status 1\n*FAIL: the row at y = * has no dummy at its left end:\
    the end finger has gate IN and diffusion */IN,*"

# centroids
foreach {name owner distances status} {
    x-out-10      OUT {10 10 10 10} 1
    x-in-10       IN  {10 10 10 10} 1
    x-out-minus-10 OUT {-10 -10 -10 -10} 1
    x-out-6.25    OUT {5 5 5 10}    1
    x-out-5       OUT {5 5 5 5}     0
    x-in-minus-5  IN  {-5 -5 -5 -5} 0
} {
    set spread [expr {abs([tcl::mathop::+ {*}$distances]) / 4.0}]
    test layout-check-centroid-$name "moving the $owner fingers by $distances nm gives a spread of $spread nm" -body {
        set plan [mirror_plan lc_centroid_[string map {- _ . _} $name] nfet_01v8]
        run_check [save_plan [shift_gates $plan $owner $distances]]
    } -match glob -result [expr {$status ? "status 1\n*FAIL: matched sky130_fd_pr__nfet_01v8 devices are off\
        centroid by [format %.2f $spread] nm in x, more than the 5 nm grid*" :
        "status 0\n*pass, 10 fingers, centroid spread [format %.2f $spread] nm in x and 0.00 nm in y*"}]
}

foreach {name owner extensions status} {
    y-out-10   OUT {20 20 20 20} 1
    y-in-10    IN  {20 20 20 20} 1
    y-out-6.25 OUT {10 10 10 20} 1
    y-out-5    OUT {10 10 10 10} 0
} {
    set spread [format %.2f [expr {[tcl::mathop::+ {*}$extensions] / 8.0}]]
    test layout-check-centroid-$name "raising the $owner gates by half of $extensions nm gives $spread nm" -body {
        run_check [save_plan [raise_gates [mirror_plan lc_centroid_[string map {- _ . _} $name] nfet_01v8] $owner \
            $extensions]]
    } -match glob -result [expr {$status ? "status 1\n*FAIL: matched sky130_fd_pr__nfet_01v8 devices are off\
        centroid by $spread nm in y, more than the 5 nm grid*" :
        "status 0\n*pass, 10 fingers, centroid spread 0.00 nm in x and $spread nm in y*"}]
}

# nested instances
test layout-check-nested-clean {a clean instance one level down is found and checked} -body {
    save_plan [mirror_plan lc_child_clean nfet_01v8]
    run_check [save_parent lc_parent_clean lc_child_clean]
} -result "status 0\nlc_parent_clean/lc_child_clean_0 (cell lc_child_clean): pass, 10 fingers,\
    centroid spread 0.00 nm in x and 0.00 nm in y\nlayout check: 1 instances in 1 files, 0 failed,\
    0 files not checked"

test layout-check-nested-faulty {a faulty instance beside a clean one fails with its name} -body {
    save_plan [mirror_plan lc_child_good nfet_01v8]
    save_plan [ring_side_removed [mirror_plan lc_child_open nfet_01v8]]
    run_check [save_parent lc_parent_mixed {lc_child_good lc_child_open}]
} -match glob -result "status 1\n*lc_parent_mixed/lc_child_open_0 (cell lc_child_open): FAIL: no closed ptap ring*"

test layout-check-nested-two-levels {an instance two levels down is found} -body {
    save_plan [mirror_plan lc_child_deep pfet_01v8]
    save_parent lc_middle lc_child_deep
    run_check [save_parent lc_upper lc_middle]
} -match glob -result "status 0\nlc_upper/lc_middle_0/lc_child_deep_0 (cell lc_child_deep): pass,*"

# pairs, which need the pair generator
proc pair_plan {cell device rows} {
    tunrung::plan [dict create generator pair cell $cell device $device w 1.0 l 1.0 fingers 4 shared source \
        rows $rows]
}

test layout-check-clean-pair {the pair npair_w8_l2, painted from its parameters, passes} -body {
    set parameters [tunrung::params::read_file [file join $root primitives npair_w8_l2.params]]
    dict set parameters cell lc_npair_w8_l2
    run_check [save_plan [tunrung::plan $parameters]]
} -match glob -result "status 0\nlc_npair_w8_l2 (cell lc_npair_w8_l2): pass, 10 fingers,\
    centroid spread 0.00 nm in x and 0.00 nm in y*"

test layout-check-clean-pair-two-rows {a clean cross-coupled pfet pair in two rows passes} -body {
    run_check [save_plan [pair_plan lc_pair_two_rows pfet_01v8 2]]
} -match glob -result "status 0\nlc_pair_two_rows (cell lc_pair_two_rows): pass, 12 fingers,\
    centroid spread 0.00 nm in x and 0.00 nm in y*"

test layout-check-pair-centroid-x-a-10 {a pair whose A gates moved 10 nm fails} -body {
    run_check [save_plan [shift_gates [pair_plan lc_pair_a_10 nfet_01v8 1] A {10 10 10 10}]]
} -match glob -result "status 1\n*FAIL: matched sky130_fd_pr__nfet_01v8 devices are off centroid by 10.00 nm in x,*"

test layout-check-pair-centroid-x-b-5 {a pair whose B gates moved 5 nm passes} -body {
    run_check [save_plan [shift_gates [pair_plan lc_pair_b_5 nfet_01v8 1] B {5 5 5 5}]]
} -match glob -result "status 0\n*pass, 10 fingers, centroid spread 5.00 nm in x and 0.00 nm in y*"

test layout-check-pair-upper-right-dummy-missing {a two-row pair without the upper row's right dummy fails} -body {
    set plan [pair_plan lc_pair_no_dummy nfet_01v8 2]
    set top [tcl::mathfunc::max {*}[lmap {who y} [dict get $plan record_y] {set y}]]
    set ends {}
    foreach {who x} [dict get $plan record] {other y} [dict get $plan record_y] {
        if {$who eq "dummy" && $y == $top} {lappend ends $x}
    }
    set x [tcl::mathfunc::max {*}$ends]
    set plan [without $plan [concat [shapes_at $plan poly $x] [shapes_at $plan pc $x]]]
    run_check [save_plan $plan]
} -match glob -result "status 1\nlc_pair_no_dummy (cell lc_pair_no_dummy): FAIL: the row at y = *\
    has no dummy at its right end:*\nlayout check:*"

test layout-check-pair-nested {a pair and a mirror in one parent are both found} -body {
    save_plan [pair_plan lc_child_pair nfet_01v8 1]
    save_plan [mirror_plan lc_child_mirror pfet_01v8]
    run_check [save_parent lc_parent_pair {lc_child_pair lc_child_mirror}]
} -match glob -result [join {"status 0" "lc_parent_pair/lc_child_pair_0 (cell lc_child_pair): pass,*"
    "lc_parent_pair/lc_child_mirror_0 (cell lc_child_mirror): pass,*"} \n]

# MiM arrays, drawn by hand: a 3 x 3 grid of 2 um units at a 4 um pitch, the centre active. A dummy's top
# plate drops to its bottom plate through via3, and the dummies' bottom plates form one metal3 frame on VSS.
proc mim_unit {column row dummy} {
    set x [expr {$column * 4000}]
    set y [expr {$row * 4000}]
    set shapes [tunrung::draw::move [list [tunrung::draw::rect mimcap 0 0 2000 2000] \
        [tunrung::draw::rect mimcc 500 500 1500 1500] [tunrung::draw::rect m4 200 200 1800 1800]] $x $y]
    if {$dummy} {
        lappend shapes {*}[tunrung::draw::move [list [tunrung::draw::rect m4 1800 700 2700 1300] \
            [tunrung::draw::rect via3 2300 900 2500 1100]] $x $y]
    }
    return $shapes
}

# Options: left_out and wired list positions as column row pairs, moved gives a column, a row and a
# distance in nm, centre dummy wires the centre unit as a dummy, ring 0 leaves out the ptap ring, and
# parameters replaces the cell's tunrung_parameters property, which "none" leaves out.
proc mim_plan {cell args} {
    set options [dict merge [list left_out {} wired {} moved {} centre active ring 1 parameters \
        [list generator cap_array cell $cell device cap_mim_m3_1 unit 2 rows 1 columns 1 groups {TOP 1} \
        bottom BOT rail VSS dummies 1]] $args]
    set shapes {}
    set frame {-500 -500 11500 3000  -500 8000 11500 11500  -500 3000 3000 8000  8000 3000 11500 8000}
    foreach {x1 y1 x2 y2} $frame {
        lappend shapes [tunrung::draw::rect m3 $x1 $y1 $x2 $y2]
    }
    lappend shapes [tunrung::draw::rect m3 3500 3500 7500 7500]
    set ports {{VSS m3 -500 -500 -400 -400}}
    if {[dict get $options centre] eq "active"} {
        lappend ports {TOP m4 4900 4900 5100 5100} {BOT m3 3500 3500 3600 3600}
    }
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set position [list $column $row]
            if {[lsearch -exact [lmap {a b} [dict get $options left_out] {list $a $b}] $position] >= 0} continue
            set active [expr {$position eq {1 1} && [dict get $options centre] eq "active"}]
            set wired [expr {[lsearch -exact [lmap {a b} [dict get $options wired] {list $a $b}] $position] >= 0}]
            set unit [mim_unit $column $row [expr {!$active && !$wired}]]
            lassign [dict get $options moved] a b distance
            if {$position eq [list $a $b]} {set unit [tunrung::draw::move $unit $distance 0]}
            lappend shapes {*}$unit
        }
    }
    if {[dict get $options ring]} {
        lappend shapes {*}[dict get [tunrung::guard_ring::plan ptap 1000 -1500 -1500 12500 12500] shapes]
    }
    set properties [dict create tunrung_generator cap_array]
    if {[dict get $options parameters] ne "none"} {dict set properties tunrung_parameters [dict get $options parameters]}
    dict create cell $cell shapes $shapes ports $ports supplies {VSS ground} properties $properties
}

# Resistor rows, drawn by hand: units of 0.69 x 2 um at a 2 um pitch. A dummy's two ends join in a local
# interconnect loop that runs down to the ring, so every dummy pin is on VSS; a dummy marked F has its loop
# stop short of the ring and labelled SPARE. The option parameters is as for mim_plan.
proc res_plan {cell units args} {
    set options [dict merge [list ring 1 parameters [list generator res_array cell $cell device res_xhigh_po \
        w 0.69 l 2.16 units 3 wiring parallel ends {A B} dummies 1 rail VSS]] $args]
    set ports {{VSS li -1000 -1750 -900 -1650}}
    set shapes {}
    set index 0
    foreach unit $units {
        set x [expr {$index * 2000}]
        incr index
        if {$unit eq "-"} continue
        lappend shapes {*}[tunrung::draw::move [list [tunrung::draw::rect xres 0 0 690 2000] \
            [tunrung::draw::rect xpc 0 -500 690 0] [tunrung::draw::rect xpc 0 2000 690 2500] \
            [tunrung::draw::rect li 0 -500 690 0] [tunrung::draw::rect li 0 2000 690 2500]] $x 0]
        if {$unit in {D F}} {
            set foot [expr {$unit eq "D" ? -1700 : -500}]
            lappend shapes {*}[tunrung::draw::move [list [tunrung::draw::rect li 690 -500 1300 0] \
                [tunrung::draw::rect li 690 2000 1300 2500] [tunrung::draw::rect li 1000 $foot 1300 2000]] $x 0]
        }
        if {$unit eq "F"} {lappend ports [list SPARE li [expr {$x + 1000}] 1000 [expr {$x + 1100}] 1100]}
    }
    if {[dict get $options ring]} {
        lappend shapes {*}[dict get [tunrung::guard_ring::plan ptap 1000 -1500 -1500 \
            [expr {[llength $units] * 2000 + 500}] 3500] shapes]
    }
    set properties [dict create tunrung_generator res_array]
    if {[dict get $options parameters] ne "none"} {dict set properties tunrung_parameters [dict get $options parameters]}
    dict create cell $cell shapes $shapes ports $ports supplies {VSS ground} properties $properties
}

test layout-check-mim-clean {a 3 x 3 MiM grid with its centre active and a ring of dummies passes} -body {
    run_check [save_plan [mim_plan lc_mim_clean]]
} -result "status 0\nlc_mim_clean (cell lc_mim_clean): pass, 9 MiM units of 2.000 x 2.000 um in a grid of\
    3 columns and 3 rows, 8 dummies with both plates on VSS, 1 active\nlayout check: 1 instances in 1 files, 0 failed, 0 files not checked"

test layout-check-mim-left-dummy-missing {a MiM grid without the middle dummy of its left column fails} -body {
    run_check [save_plan [mim_plan lc_mim_left_out left_out {0 1}]]
} -match glob -result "status 1\nlc_mim_left_out (cell lc_mim_left_out): FAIL: the dummy position at row 2\
    from the bottom, column 1 from the left of the 3 x 3 grid holds no MiM unit\nlayout check: 1 instances\
    in 1 files, 1 failed, 0 files not checked*"

test layout-check-mim-corner-dummy-missing {a MiM grid without its upper right dummy fails} -body {
    run_check [save_plan [mim_plan lc_mim_corner_out left_out {2 2}]]
} -match glob -result "status 1\n*FAIL: the dummy position at row 3 from the bottom, column 3 from the left\
    of the 3 x 3 grid holds no MiM unit\nlayout*"

test layout-check-mim-dummy-wired {a dummy whose plates are on two nets fails and names its place} -body {
    run_check [save_plan [mim_plan lc_mim_wired wired {0 0}]]
} -match glob -result "status 1\nlc_mim_wired (cell lc_mim_wired): FAIL: the MiM unit at row 1 from the bottom,\
    column 1 from the left, at x = 1.000 um, y = 1.000 um, lies on the outer ring and is not a dummy:\
    its plates are on * and VSS\nlayout*"

test layout-check-mim-dummy-moved-5 {a dummy 5 nm off its column leaves two positions empty and fails} -body {
    run_check [save_plan [mim_plan lc_mim_moved moved {1 0 5}]]
} -match glob -result "status 1\n*FAIL: the dummy position at row 1 from the bottom, column 2 from the left\
    of the 4 x 3 grid holds no MiM unit\n*FAIL: the dummy position at row 3 from the bottom, column 3\
    from the left of the 4 x 3 grid*"

test layout-check-mim-no-active {a MiM grid of dummies only fails} -body {
    run_check [save_plan [mim_plan lc_mim_no_active centre dummy]]
} -match glob -result "status 1\n*FAIL: no MiM unit is active, every one has both plates on one net\nlayout*"

test layout-check-mim-no-ring {a MiM grid without its ring fails} -body {
    run_check [save_plan [mim_plan lc_mim_no_ring ring 0]]
} -match glob -result "status 1\n*FAIL: no closed ptap ring encloses 9 of its 9 MiM units\nlayout*"

test layout-check-res-clean {a resistor row with a dummy at both ends passes} -body {
    run_check [save_plan [res_plan lc_res_clean {D A A A D}]]
} -result "status 0\nlc_res_clean (cell lc_res_clean): pass, 5 res_xhigh_po units of w = 0.690 um and\
    l = 2.160 um (sky130_fd_pr__res_xhigh_po_0p69) in 1 row, 2 dummies with both ends on VSS, 3 active\nlayout check: 1 instances in 1 files, 0 failed, 0 files not checked"

test layout-check-res-left-dummy-missing {a resistor row without its left dummy fails} -body {
    run_check [save_plan [res_plan lc_res_left_out {- A A A D}]]
} -match glob -result "status 1\nlc_res_left_out (cell lc_res_left_out): FAIL: the row of 4 res_xhigh_po units\
    at y = 1.000 um has no dummy at its left end: the unit at x = 2.345 um, y = 1.000 um has its ends on *\nlayout*"

test layout-check-res-right-dummy-wired {a resistor row whose right dummy has its ends apart fails} -body {
    run_check [save_plan [res_plan lc_res_right_wired {D A A A A}]]
} -match glob -result "status 1\n*FAIL: the row of 5 res_xhigh_po units at y = 1.000 um has no dummy at its\
    right end: the unit at x = 8.345 um, *\nlayout*"

test layout-check-res-no-dummies {a resistor row without either end dummy fails at both ends} -body {
    run_check [save_plan [res_plan lc_res_no_dummies {- A A A -}]]
} -match glob -result "status 1\n*no dummy at its left end:*\n*no dummy at its right end:*\nlayout*"

test layout-check-res-no-ring {a resistor row without its ring fails} -body {
    run_check [save_plan [res_plan lc_res_no_ring {D A A A D} ring 0]]
} -match glob -result "status 1\n*FAIL: no closed ptap ring encloses 5 of its 5 res_xhigh_po units\n*"

# unit sizes and the dummies' rail, on the signed-off ramp_cap and divider painted from their parameters
proc signed_off_plan {name cell} {
    set parameters [tunrung::params::read_file [file join $::root primitives $name.params]]
    dict set parameters cell $cell
    tunrung::plan $parameters
}

# The plan with each shape of the given layers inside the unit box x1 y1 x2 y2 grown by the given nm on its
# left, bottom, right and top edges; a negative value shrinks it.
proc resize_unit {plan layers box grow} {
    lassign $box X1 Y1 X2 Y2
    lassign $grow left bottom right top
    set shapes {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer in $layers && $x1 >= $X1 && $x2 <= $X2 && $y1 >= $Y1 && $y2 <= $Y2} {
            set shape [tunrung::draw::rect $layer [expr {$x1 - $left}] [expr {$y1 - $bottom}] \
                [expr {$x2 + $right}] [expr {$y2 + $top}]]
        }
        lappend shapes $shape
    }
    dict set plan shapes $shapes
    return $plan
}

# the 8 um ramp_cap units, given by their centres
proc mim_box {x y} {list [expr {$x - 4000}] [expr {$y - 4000}] [expr {$x + 4000}] [expr {$y + 4000}]}

test layout-check-ramp-cap-clean {ramp_cap, painted from its parameters, passes with its unit side} -body {
    run_check [save_plan [signed_off_plan ramp_cap lc_ramp_clean]]
} -result "status 0\nlc_ramp_clean (cell lc_ramp_clean): pass, 36 MiM units of 8.000 x 8.000 um in a grid of\
    6 columns and 6 rows, 20 dummies with both plates on VSS, 16 active\nlayout check: 1 instances in 1 files,\
    0 failed, 0 files not checked"

test layout-check-ramp-cap-unit-7.5 {an active ramp_cap unit of 8 x 7.5 um, its centre kept, fails} -body {
    set plan [signed_off_plan ramp_cap lc_ramp_short]
    set plan [resize_unit $plan {mimcap mimcc} [mim_box 24800 24800] {0 -250 0 -250}]
    run_check [save_plan $plan]
} -match glob -result "status 1\nlc_ramp_short (cell lc_ramp_short): FAIL: the MiM unit at x = 24.800 um, y = 24.800 um\
    is 8.000 x 7.500 um, not the 8.000 x 8.000 um of the parameters\nlayout check: 1 instances in 1 files,\
    1 failed, 0 files not checked*"

test layout-check-ramp-cap-dummy-7.995 {a ramp_cap dummy one grid step narrower fails} -body {
    set plan [signed_off_plan ramp_cap lc_ramp_dummy_narrow]
    run_check [save_plan [resize_unit $plan mimcap [mim_box 4000 24800] {0 0 -5 0}]]
} -match glob -result "status 1\n*FAIL: the MiM unit at x = 3.998 um, y = 24.800 um is 7.995 x 8.000 um,\
    not the 8.000 x 8.000 um of the parameters\n*"

test layout-check-ramp-cap-active-8.005 {an active ramp_cap unit one grid step wider fails} -body {
    set plan [signed_off_plan ramp_cap lc_ramp_wide]
    run_check [save_plan [resize_unit $plan mimcap [mim_box 35200 35200] {5 0 0 0}]]
} -match glob -result "status 1\n*FAIL: the MiM unit at x = * um, y = 35.200 um is 8.005 x 8.000 um,\
    not the 8.000 x 8.000 um of the parameters\n*"

# the divider's units: the body from y = 0 to 53.965 um and an end contact above and below
proc divider_box {plan index} {
    set x [lindex [dict get $plan record] [expr {2 * $index + 1}]]
    list [expr {round($x - 705)}] -3000 [expr {round($x + 705)}] 60000
}

test layout-check-divider-clean {the divider, painted from its parameters, passes with its l and model} -body {
    run_check [save_plan [signed_off_plan divider lc_divider_clean]]
} -result "status 0\nlc_divider_clean (cell lc_divider_clean): pass, 7 res_xhigh_po units of w = 1.410 um and\
    l = 54.125 um (sky130_fd_pr__res_xhigh_po_1p41) in 1 row, 2 dummies with both ends on VSS, 5 active\nlayout\
    check: 1 instances in 1 files, 0 failed, 0 files not checked"

foreach {name index step l} {
    long  1 5  54.130
    short 4 -5 54.120
} {
    test layout-check-divider-unit-$name "a divider unit one grid step $name\er fails" -body {
        set plan [signed_off_plan divider lc_divider_$name]
        set box [divider_box $plan $index]
        # the upper end contact moves with the top of the body
        set plan [resize_unit $plan xres $box [list 0 0 0 $step]]
        run_check [save_plan [resize_unit $plan xpc [lreplace $box 1 1 53900] [list 0 [expr {-$step}] 0 $step]]]
    } -match glob -result "status 1\nlc_divider_$name (cell lc_divider_$name): FAIL: the res_xhigh_po unit at\
        x = * um, y = * um has l = $l um, not the 54.125 um of the parameters\nlayout check:*"
}

test layout-check-divider-unit-0p69 {a divider unit of the kit's 0.69 um width fails on its model} -body {
    set plan [signed_off_plan divider lc_divider_0p69]
    run_check [save_plan [resize_unit $plan {xres xpc} [divider_box $plan 2] {-360 0 -360 0}]]
} -match glob -result "status 1\nlc_divider_0p69 (cell lc_divider_0p69): FAIL: the res_xhigh_po unit at x = 4.485 um,\
    y = 26.983 um is a sky130_fd_pr__res_xhigh_po_0p69, not the sky130_fd_pr__res_xhigh_po_1p41 of the\
    parameters' w = 1.410 um\nlc_divider_0p69 (cell lc_divider_0p69): FAIL: the res_xhigh_po unit at\
    x = 4.485 um, y = 26.983 um has a body 0.690 um wide, not the 1.410 um of the parameters\nlayout check:\
    1 instances in 1 files, 1 failed, 0 files not checked*"

# Magic extracts any body from 1.40 to 1.42 um wide as the 1p41 model, so only the painted width tells
foreach {name grow width} {
    1.415 5  1.415
    1.405 -5 1.405
} {
    test layout-check-divider-unit-$name "a divider unit $name um wide keeps its model and fails on its body" -body {
        set plan [signed_off_plan divider lc_divider_[string map {. _} $name]]
        run_check [save_plan [resize_unit $plan {xres xpc} [divider_box $plan 3] [list 0 0 $grow 0]]]
    } -match glob -result "status 1\n*FAIL: the res_xhigh_po unit at x = * um, y = 26.983 um has a body\
        $width um wide, not the 1.410 um of the parameters\nlayout check:*"
}

test layout-check-res-dummy-off-rail {a resistor dummy with both ends on a net other than the rail fails} -body {
    run_check [save_plan [res_plan lc_res_spare {D A A A F}]]
} -match glob -result "status 1\nlc_res_spare (cell lc_res_spare): FAIL: the dummy res_xhigh_po unit at x = 8.345 um,\
    y = 1.000 um has both ends on SPARE, not on the rail VSS that the parameters name\nlayout check: 1 instances\
    in 1 files, 1 failed, 0 files not checked*"

test layout-check-divider-other-rail {a divider whose parameters name another rail fails on each dummy} -body {
    set plan [signed_off_plan divider lc_divider_rail]
    dict set plan properties tunrung_parameters rail VDD
    run_check [save_plan $plan]
} -match glob -result "status 1\n*FAIL: the dummy res_xhigh_po unit at x = 12.045 um, *\n*FAIL: the dummy\
    res_xhigh_po unit at x = 0.705 um, * has both ends on VSS, not on the rail VDD that the parameters name\n*"

test layout-check-mim-other-rail {a MiM grid whose parameters name another rail fails on its dummies} -body {
    run_check [save_plan [mim_plan lc_mim_rail parameters {generator cap_array cell lc_mim_rail \
        device cap_mim_m3_1 unit 2 rows 1 columns 1 groups {TOP 1} bottom BOT rail GND dummies 1}]]
} -match glob -result "status 1\n*FAIL: the dummy MiM unit at x = 1.000 um, y = 1.000 um has both plates on VSS,\
    not on the rail GND that the parameters name\n*"

test layout-check-mim-unit-not-default {a 2 um MiM grid whose parameters leave the unit at 8 um fails} -body {
    run_check [save_plan [mim_plan lc_mim_default parameters {generator cap_array cell lc_mim_default \
        device cap_mim_m3_1 rows 1 columns 1 groups {TOP 1} bottom BOT}]]
} -match glob -result "status 1\n*FAIL: the MiM unit at x = 1.000 um, y = 1.000 um is 2.000 x 2.000 um, not the\
    8.000 x 8.000 um of the parameters\n*"

test layout-check-mim-no-parameters {a MiM grid without its parameters property fails} -body {
    run_check [save_plan [mim_plan lc_mim_unnamed parameters none]]
} -match glob -result "status 1\nlc_mim_unnamed (cell lc_mim_unnamed): FAIL: the cell has no tunrung_parameters property,\
    so the unit sizes and the dummies' rail are not judged\nlayout check: 1 instances in 1 files, 1 failed,\
    0 files not checked*"

test layout-check-res-garbled-parameters {a resistor row whose parameters give l with a unit fails} -body {
    run_check [save_plan [res_plan lc_res_garbled {D A A A D} parameters {generator res_array cell lc_res_garbled \
        device res_xhigh_po w 0.69 l 2.16um units 3 wiring parallel ends {A B}}]]
} -match glob -result "status 1\nlc_res_garbled (cell lc_res_garbled): FAIL: the generator cannot read the cell's\
    tunrung_parameters property: lc_res_garbled: the key 'l' must be a positive length in um, not '2.16um',\
    so the unit sizes and the dummies' rail are not judged\nlayout check: 1 instances in 1 files, 1 failed,\
    0 files not checked*"

test layout-check-res-unbalanced-parameters {a resistor row whose parameters are not a list fails} -body {
    run_check [save_plan [res_plan lc_res_unbalanced {D A A A D} parameters "generator res_array \{w 0.69"]]
} -match glob -result "status 1\nlc_res_unbalanced (cell lc_res_unbalanced): FAIL: the generator cannot read the\
    cell's tunrung_parameters property: the parameters: not a list of keys and values, so *"

# the parameters' reading, on its own
foreach {name kind parameters result} {
    cap-default-unit cap_array {generator cap_array cell c device cap_mim_m3_1 rows 1 columns 1 groups {T 1}}
        {rail VSS side 8000}
    cap-unit-2 cap_array {generator cap_array cell c device cap_mim_m3_1 unit 2 rows 1 columns 1 groups {T 1}
        rail GND} {rail GND side 2000}
    res-divider res_array {generator res_array cell c device res_xhigh_po w 1.41 l 56.235 units 1 wiring series
        ends {A B}} {l 56235 model sky130_fd_pr__res_xhigh_po_1p41 rail VSS w 1410}
    missing cap_array {} {the cell has no tunrung_parameters property}
    odd cap_array {generator cap_array cell} {the generator cannot read the cell's tunrung_parameters property:\
        the parameters: not a list of keys and values}
    other-generator res_array {generator cap_array cell c device cap_mim_m3_1 rows 1 columns 1 groups {T 1}}
        {the cell's tunrung_parameters property names the generator cap_array, not res_array}
    res-not-kit-width res_array {generator res_array cell c device res_xhigh_po w 1.0 l 2.16 units 1
        wiring series ends {A B}} {the generator cannot read the cell's tunrung_parameters property: c: the key 'w'\
        (1 um) is not one of the kit's res_xhigh_po widths (0.35, 0.69, 1.41, 2.85, 5.73 um)}
} {
    test layout-check-expected-$name "the units that the parameters ask for: $name" -body {
        if {[catch {tunrung::layout::expected_units $kind $parameters} result]} {return $result}
        lsort -stride 2 $result
    } -result $result
}

# a unit's SPICE size from one device line and the parameters lines
proc size_of {name parameters sizes} {
    set device [dict create model m sizes $sizes]
    set ext [dict create parameters [dict create m $parameters]]
    if {[catch {tunrung::layout::spice_size $device $ext $name 5.0} result]} {return $result}
    return $result
}
foreach {case name parameters sizes result} {
    plain       w {w=w l=l}      {w 1600 l 1500} 8000.0
    plus        l {l=l+32}       {l 11215}       56235.0
    minus       l {l=l-32}       {l 11215}       55915.0
    octal-like  l {l=l+032}      {l 10}          210.0
    no-term     w {l=l+32}       {l 10}          {the extraction's parameters line for m gives no w}
    product     a {a=area*1E12}  {a 10}          {the extraction's parameters line for m has the term\
        'a=area*1E12', which the check cannot read}
    no-value    l {l=l}          {w 10}          {the m device has no l}
    not-whole   l {l=l}          {l 1.5}         {the m device has l = '1.5', not a whole number}
} {
    test layout-check-spice-size-$case "a unit's SPICE size: $case" -body {
        size_of $name $parameters $sizes
    } -result $result
}
test layout-check-spice-size-no-line {a model without a parameters line has no SPICE size} -body {
    tunrung::layout::spice_size {model m sizes {l 10}} {parameters {}} l 5.0
} -returnCodes error -result "the extraction has no parameters line for m"

foreach {a b same} {8000 8000.5 1  8000.5 8000 1  8000 8000.6 0  8000.6 8000 0  8000 8005 0  8005 8000 0} {
    test layout-check-same-size-$a-$b "sizes $a and $b nm are [expr {$same ? {} : {not }}]taken as one" -body {
        tunrung::layout::same_size $a $b
    } -result $same
}

test layout-check-ext-parameters {the extraction's parameters lines are read by model} -body {
    dict get [tunrung::layout::read_ext [file join $cases res_sizes.ext.txt]] parameters
} -result {sky130_fd_pr__res_xhigh_po_1p41 l=l+32 sky130_fd_pr__cap_mim_m3_1 {w=w l=l}}

test layout-check-ext-parameters-empty {a parameters line without a model fails} -body {
    catch {tunrung::layout::read_ext [file join $cases parameters_no_model.ext.txt]} message
    return $message
} -result "parameters_no_model.ext.txt line 6: cannot read 'parameters'"

test layout-check-manifest-parameters {a manifest's parameters line is kept by cell} -body {
    dict get [tunrung::layout::read_manifest [file join $cases manifest_parameters.txt]] parameters
} -result {lc_a {generator res_array w 1.41}}

test layout-check-manifest-parameters-short {a manifest's parameters line without its value fails} -body {
    catch {tunrung::layout::read_manifest [file join $cases manifest_parameters_short.txt]} message
    return $message
} -result "manifest: cannot read 'parameters lc_a'"

# the array rule on extractions it cannot use, with parameters of one unit of each kind
set unit_parameters {
    cap_array {generator cap_array cell lc_unit device cap_mim_m3_1 unit 8 rows 1 columns 1 groups {TOP 1}}
    res_array {generator res_array cell lc_unit device res_xhigh_po w 1.41 l 2.16 units 1 wiring series
               ends {A B}}
}
foreach {kind file message} {
    cap_array mim_with_nfet.ext.txt {the msubckt device sky130_fd_pr__nfet_01v8 is not a MiM unit, which is the\
        only device that the check knows in a cap_array cell}
    cap_array mim_second_kind.ext.txt {the csubckt device sky130_fd_pr__cap_mim_m3_2 is not a MiM unit,*}
    res_array res_high_po.ext.txt {the rsubckt device sky130_fd_pr__res_high_po_0p69 is not a res_xhigh_po unit,*}
    res_array res_one_end.ext.txt {the res_xhigh_po unit at x = 1.000 um, y = 1.000 um has 1 pins where the\
        check knows two}
} {
    test layout-check-array-[file rootname [file rootname $file]] "the $kind rule fails on $file" -body {
        set ext [tunrung::layout::read_ext [file join $cases $file]]
        set tiles {mimcap {{0 0 400 400}} xpolyres {{0 0 400 400}}}
        lindex [dict get [tunrung::layout::judge_array $kind $ext $tiles 5.0 [dict get $unit_parameters $kind]] \
            failures] 0
    } -match glob -result $message
}

test layout-check-array-empty {an array cell without a unit fails} -body {
    set ext [tunrung::layout::read_ext [file join $cases no_device.ext.txt]]
    dict get [tunrung::layout::judge_array cap_array $ext {} 5.0 [dict get $unit_parameters cap_array]] failures
} -result {{no MiM unit}}

test layout-check-ext-mim-one-plate {a MiM device with one plate is a line the reader cannot read} -body {
    catch {tunrung::layout::read_ext [file join $cases mim_one_plate.ext.txt]} message
    return $message
} -match glob -result "mim_one_plate.ext.txt line 6: the terminals are not read in *"

# files and tools
test layout-check-missing-file {a missing .mag fails} -body {
    run_check [file join $work lc_nowhere.mag]
} -match glob -result "status 1\nlc_nowhere.mag: FAIL: cannot check: cannot read *"

foreach {name file} {
    not-magic    not_magic.mag
    garbled-rect garbled_rect.mag
    no-end       no_end.mag
    missing-child missing_child.mag
} {
    test layout-check-unreadable-$name "an unreadable .mag ($file) fails" -body {
        run_check [file join $cases $file]
    } -match glob -result "status 1\n$file: FAIL: cannot check: Magic printed a line the check cannot read:*"
}

test layout-check-no-instance {a layout without an instance of a judged kind fails} -body {
    run_check [file join $cases no_instance.mag]
} -match glob -result "status 1\nno_instance.mag: FAIL: cannot check: no pair, mirror, cap_array or res_array\
    instance*"

test layout-check-no-arguments {the check without a file fails} -body {
    run_check
} -match glob -result "status 1\nusage:*"

test layout-check-no-magic {the check fails when Magic is not on the PATH} -body {
    set path [save_plan [mirror_plan lc_no_magic nfet_01v8]]
    set status [catch {exec env PATH=/nonexistent $::tclsh [file join $root checks layout.tcl] $path 2>@1} output]
    return "status $status\n$output"
} -match glob -result "status 1\n*FAIL: cannot check: Magic is not on the PATH*"

test layout-check-no-kit {the check fails without PDK_ROOT} -body {
    set path [save_plan [mirror_plan lc_no_kit nfet_01v8]]
    set status [catch {exec env -u PDK_ROOT $::tclsh [file join $root checks layout.tcl] $path 2>@1} output]
    return "status $status\n$output"
} -match glob -result "status 1\n*FAIL: cannot check: PDK_ROOT is not set*"

# readers
test layout-check-ext-good {a good extraction is read} -body {
    set ext [tunrung::layout::read_ext [file join $cases good.ext.txt]]
    list [dict get $ext uses] [lmap device [dict get $ext devices] {
        list [dict get $device polarity] [dict get $device gate] [dict get $device diffusion]}]
} -result {{{mirror_a mirror_a_0 {1 0 162 0 1 274}}} {{n IN {OUT VSS}} {p VDD VDD}}}

foreach {file message} {
    unknown_keyword.ext.txt  {unknown_keyword.ext.txt line 6: cannot read 'transistor "IN" 0 0'}
    garbled_device.ext.txt   {garbled_device.ext.txt line 6: the terminals are not read in *}
    unbalanced_quote.ext.txt {unbalanced_quote.ext.txt line 4: an unbalanced quote in 'OUT"'}
    no_tech.ext.txt          {no_tech.ext.txt has no tech line}
} {
    set case [file rootname [file rootname $file]]
    test layout-check-ext-$case "an extraction with [string map {_ { }} $case] fails" -body {
        catch {tunrung::layout::read_ext [file join $cases $file]} message
        return $message
    } -match glob -result $message
}

test layout-check-ext-missing {a missing extraction fails} -body {
    catch {tunrung::layout::read_ext [file join $cases nowhere.ext]} message
    return $message
} -match glob -result "cannot read *nowhere.ext"

foreach {file message} {
    not_magic.mag    {not_magic.mag is not a Magic layout}
    garbled_rect.mag {garbled_rect.mag line 6: cannot read 'rect 0 0 200'}
    no_end.mag       {no_end.mag has no end}
    bad_label.mag    {bad_label.mag line 8: cannot read 'label IN 0 0'}
} {
    test layout-check-mag-[file rootname $file] "the flat layout reader refuses $file" -body {
        catch {tunrung::layout::read_mag [file join $cases $file] {1 2}} message
        return $message
    } -result $message
}

test layout-check-mag-coarse-grid {a layout saved at lambda is scaled to Magic's internal units} -body {
    tunrung::layout::read_mag [file join $cases coarse_grid.mag] {1 2}
} -result {xpolyres {{0 0 200 800}}}

test layout-check-mag-fine-grid {a layout finer than Magic's internal grid fails} -body {
    catch {tunrung::layout::read_mag [file join $cases fine_grid.mag] {1 2}} message
    return $message
} -result "fine_grid.mag: its scale 1 / 4 is finer than Magic's internal grid"

test layout-check-magic-output-good {Magic's lines from a good run are read} -body {
    tunrung::layout::read_magic_output "Using NULL graphics device.\nCell lc_a read from path /tmp\n\
        Extracting lc_a into /tmp/lc_a.ext:\nlc_a: 2 warnings\nTotal of 2 warnings."
} -result {}
test layout-check-magic-output-unknown {a line Magic prints that the check does not know fails} -body {
    catch {tunrung::layout::read_magic_output "Using NULL graphics device.\nFile lc_a contained format error"} message
    return $message
} -result "Magic printed a line the check cannot read: 'File lc_a contained format error'"
test layout-check-magic-output-error {an error of the check's Magic side fails} -body {
    catch {tunrung::layout::read_magic_output "tunrung-layout: error: Magic did not load lc_a"} message
    return $message
} -result "Magic: Magic did not load lc_a"

foreach {file message} {
    manifest_good.txt     {}
    manifest_no_done.txt  {Magic did not finish its part}
    manifest_no_unit.txt  {manifest: no nm_per_unit line}
    manifest_garbled.txt  {manifest: cannot read 'kind lc_a mirror'}
    manifest_no_lambda.txt {manifest: no lambda line}
    manifest_zero_lambda.txt {manifest: cannot read the lambda '1 0'}
} {
    test layout-check-[file rootname $file] "the manifest reader on $file" -body {
        if {[catch {tunrung::layout::read_manifest [file join $cases $file]} result]} {return $result}
        return {}
    } -result $message
}

# enclosure on hand-drawn squares: a ring of four bars round the point 5 5
set bars {{0 0 10 1} {0 9 10 10} {0 1 1 9} {9 1 10 9}}
test layout-check-enclosed-closed {a closed ring encloses its centre and not a point outside} -body {
    tunrung::layout::enclosed $bars {{5 5} {12 5}}
} -result {1 0}
test layout-check-enclosed-gap {a ring with a gap in one side encloses nothing} -body {
    tunrung::layout::enclosed {{0 0 10 1} {0 9 10 10} {0 1 1 9} {9 1 10 4} {9 5 10 9}} {{5 5}}
} -result 0
test layout-check-enclosed-corner {a ring whose sides meet only at a corner is open} -body {
    tunrung::layout::enclosed {{0 0 10 1} {0 9 10 10} {0 1 1 9} {10 1 11 9}} {{5 5}}
} -result 0
test layout-check-enclosed-none {no tap encloses nothing} -body {
    tunrung::layout::enclosed {} {{5 5}}
} -result 0

cleanupTests
