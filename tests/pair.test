# Pair generator parameters, centroids in x and y, the two-row mirror and the nets that ports reach.
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung

set good {generator pair cell p1 device nfet_01v8 w 1.0 l 0.5 fingers 4 shared source}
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
proc plans {parameters} {
    return [dict get [tunrung::plan $parameters] cell]
}

# keys
test pair-params-good {the good dictionary plans} -body {
    plans $good
} -result p1
foreach key {generator cell device w l fingers shared} {
    test pair-params-missing-$key "a missing $key is named" -body {
        plan_error [with $key -]
    } -match glob -result "*'$key'*missing*"
}
test pair-params-unknown-key {an unknown key is named} -body {
    plan_error [with share source]
} -match glob -result "*unknown key 'share'*"
test pair-params-generator {the pair planner refuses another generator's dictionary} -body {
    catch {tunrung::pair::plan [with generator mirror]} message
    set message
} -match glob -result "p1: the key 'generator' is 'mirror', not 'pair'"
test pair-params-nokit-device {a device the kit does not have is rejected} -body {
    plan_error [with device nokit_01v8]
} -match glob -result "p1: the key 'device' names an unknown device 'nokit_01v8'*"
test pair-params-w-at-minimum {w at the kit's minimum plans} -body {
    plans [with w 0.42]
} -result p1
test pair-params-w-below-minimum {w one grid step below the minimum is rejected} -body {
    plan_error [with w 0.415]
} -match glob -result "*'w' (0.415 um) is below the kit's minimum of 0.42 um*"
test pair-params-l-at-minimum {l at the kit's minimum plans} -body {
    plans [with l 0.15]
} -result p1
test pair-params-l-below-minimum {l one grid step below the minimum is rejected} -body {
    plan_error [with l 0.145]
} -match glob -result "*'l' (0.145 um) is below the kit's minimum of 0.15 um*"
test pair-params-w-off-grid {a width off the 5 nm grid is rejected} -body {
    plan_error [with w 1.002]
} -match glob -result "*'w'*not on the 0.005 um grid*"
test pair-params-l-garbled {a length that is no number is rejected} -body {
    plan_error [with l half]
} -match glob -result "*'l'*positive length*"
test pair-params-fingers-least {four fingers plan} -body {
    plans [with fingers 4]
} -result p1
test pair-params-fingers-below-least {two fingers are rejected} -body {
    plan_error [with fingers 2]
} -match glob -result "*'fingers' (2) must be a multiple of 4*"
test pair-params-fingers-zero {no fingers are rejected} -body {
    plan_error [with fingers 0]
} -match glob -result "*'fingers' (0) must be a multiple of 4*"
test pair-params-fingers-not-multiple {six fingers, even but no multiple of 4, are rejected} -body {
    plan_error [with fingers 6]
} -match glob -result "*'fingers' (6) must be a multiple of 4*"
test pair-params-fingers-next {eight fingers plan} -body {
    plans [with fingers 8]
} -result p1
test pair-params-fingers-garbled {a finger count that is no number is rejected} -body {
    plan_error [with fingers four]
} -match glob -result "*'fingers' must be a whole number*"
test pair-params-fingers-list {a mirror's finger list is rejected} -body {
    plan_error [with fingers {A 4 B 4}]
} -match glob -result "*'fingers' must be a whole number*"
test pair-params-shared-drain {a shared drain plans} -body {
    plans [with shared drain]
} -result p1
test pair-params-shared-bad {a shared terminal other than source or drain is rejected} -body {
    plan_error [with shared gate]
} -match glob -result "*'shared' must be 'source' or 'drain', not 'gate'"
test pair-params-shared-case {the shared terminal is spelled in lower case} -body {
    plan_error [with shared Source]
} -match glob -result "*'shared' must be 'source' or 'drain', not 'Source'"
test pair-params-shared-garbled {a shared terminal that is no name is rejected} -body {
    plan_error [with shared {source drain}]
} -match glob -result "*'shared' must be a plain name*"
test pair-params-rows-two {two rows plan} -body {
    plans [with rows 2]
} -result p1
test pair-params-rows-zero {no rows are rejected} -body {
    plan_error [with rows 0]
} -match glob -result "*'rows' must be 1 or 2, not '0'"
test pair-params-rows-three {three rows are rejected} -body {
    plan_error [with rows 3]
} -match glob -result "*'rows' must be 1 or 2, not '3'"
test pair-params-rows-garbled {a row count that is no number is rejected} -body {
    plan_error [with rows two]
} -match glob -result "*'rows' must be a whole number*"
test pair-params-dummies-least {one dummy plans} -body {
    plans [with dummies 1]
} -result p1
test pair-params-dummies-none {no dummies are rejected} -body {
    plan_error [with dummies 0]
} -match glob -result "*'dummies' must be at least 1, not 0"
test pair-params-dummies-negative {a negative dummy count is rejected} -body {
    plan_error [with dummies -1]
} -match glob -result "*'dummies' must be a whole number of at least 0*"
test pair-params-pitch-at-minimum {the least tap pitch plans} -body {
    plans [with tap_pitch 0.69]
} -result p1
test pair-params-pitch-below-minimum {a tap pitch one step tighter is rejected} -body {
    plan_error [with tap_pitch 0.685]
} -match glob -result "*'tap_pitch' (0.685 um) is below 0.69 um*"

test pair-params-cell-garbled {a cell name that is no plain name is rejected} -body {
    plan_error [with cell 2pair]
} -match glob -result "*'cell' must be a plain name*"

# the mirror's rows key
set mirror {generator mirror cell m2 device nfet_01v8 w 1.0 l 1.0 fingers {IN 4 OUT 4}}
test pair-mirror-rows-two {a mirror in two rows plans} -body {
    dict get [tunrung::plan [dict replace $mirror rows 2]] cell
} -result m2
test pair-mirror-rows-three {a mirror in three rows is rejected} -body {
    plan_error [dict replace $mirror rows 3]
} -match glob -result "*'rows' must be 1 or 2, not '3'"
test pair-mirror-rows-zero {a mirror in no rows is rejected} -body {
    plan_error [dict replace $mirror rows 0]
} -match glob -result "*'rows' must be 1 or 2, not '0'"
test pair-mirror-rows-split {two rows refuse a device whose fingers make an odd number of pairs} -body {
    plan_error [dict replace $mirror rows 2 fingers {IN 2 OUT 4}]
} -match glob -result "*gives 2 fingers to IN, which two rows*multiple of 4"

# rows and centroids
proc owners {record} {
    set result {}
    foreach {owner x} $record {lappend result $owner}
    return $result
}
proc row_of {plan index} {
    # the owners of one row, the rows told apart by their y
    set ys [lsort -unique -real [lmap {owner y} [dict get $plan record_y] {set y}]]
    set result {}
    foreach {owner y} [dict get $plan record_y] {
        if {$y == [lindex $ys $index]} {lappend result $owner}
    }
    return $result
}
test pair-row-one {one row of four fingers a side is ABBA in finger pairs between dummies} -body {
    owners [dict get [tunrung::plan $good] record]
} -result {dummy A A B B B B A A dummy}
test pair-rows-two-cross {two rows of four fingers a side are AB over BA} -body {
    set plan [tunrung::plan [with rows 2]]
    list [row_of $plan 0] [row_of $plan 1]
} -result {{dummy A A B B dummy} {dummy B B A A dummy}}
test pair-rows-two-abba {two rows of eight fingers a side are ABBA over BAAB} -body {
    set plan [tunrung::plan [with rows 2 fingers 8]]
    list [row_of $plan 0] [row_of $plan 1]
} -result {{dummy A A B B B B A A dummy} {dummy B B A A A A B B dummy}}
test pair-mirror-rows-two-cross {the two-row 1:1 mirror is IN OUT over OUT IN} -body {
    set plan [tunrung::plan [dict replace $mirror rows 2]]
    list [row_of $plan 0] [row_of $plan 1]
} -result {{dummy IN IN OUT OUT dummy} {dummy OUT OUT IN IN dummy}}
foreach {name parameters} {
    pair-one-row        {generator pair cell c device nfet_01v8 w 2.0 l 2.0 fingers 4 shared source}
    pair-one-row-wide   {generator pair cell c device pfet_01v8 w 0.42 l 0.155 fingers 12 shared drain dummies 2}
    pair-two-rows       {generator pair cell c device pfet_01v8 w 2.5 l 1.0 fingers 40 shared drain rows 2}
    pair-two-rows-odd   {generator pair cell c device nfet_01v8 w 0.42 l 0.15 fingers 12 shared source rows 2}
    mirror-two-rows     {generator mirror cell c device nfet_01v8 w 0.8 l 9.0 fingers {IN 4 OUT 4} rows 2}
    mirror-two-rows-1to2 {generator mirror cell c device nfet_01v8 w 0.8 l 2.0 fingers {IN 4 OUT 8} rows 2}
    mirror-two-rows-three {generator mirror cell c device pfet_01v8 w 1.0 l 0.5 fingers {IN 8 OUTA 8 OUTB 4} rows 2}
} {
    test pair-centroid-$name "the $name plan is common-centroid in x and y, each device in every row" -body {
        set plan [tunrung::plan $parameters]
        set ys [lsort -unique -real [lmap {owner y} [dict get $plan record_y] {set y}]]
        set counts [dict create]
        foreach {owner y} [dict get $plan record_y] {dict incr counts "$owner [lsearch $ys $y]"}
        set rows [expr {[dict exists $parameters rows] ? [dict get $parameters rows] : 1}]
        set even 1
        dict for {key count} $counts {
            lassign $key owner row
            set other [expr {[dict exists $counts "$owner [expr {1 - $row}]"] ? \
                [dict get $counts "$owner [expr {1 - $row}]"] : 0}]
            if {$rows == 2 && $count != $other} {set even 0}
        }
        list [tunrung::fingers::check_centroid [dict get $plan record]] \
            [tunrung::fingers::check_centroid [dict get $plan record_y]] [llength $ys] $even
    } -match regexp -result "^0(\\.0)? 0(\\.0)? [expr {[dict exists $parameters rows] ? 2 : 1}] 1$"
}
proc built {cell key} {
    return [tunrung::fingers::read_record [file join $::root build mag $cell.mag] $key]
}
foreach cell {npair_w8_l2 ppair_w100_l1 mirror_1to1_2u} {
    test pair-centroid-built-$cell "the built $cell is common-centroid in x and y" -body {
        list [tunrung::fingers::check_centroid [built $cell tunrung_fingers]] \
            [tunrung::fingers::check_centroid [built $cell tunrung_fingers_y]]
    } -result {0.0 0.0}
}
test pair-centroid-y-at-grid {y centroids one grid step apart pass} -body {
    tunrung::fingers::check_centroid {A 0 B 0 A 1000 B 990}
} -result 5.0
test pair-centroid-y-past-grid {y centroids just over a grid step apart fail} -body {
    catch {tunrung::fingers::check_centroid {A 0 B 0 A 1000 B 989}} message
    set message
} -match glob -result "centroids differ by 5.5 nm*"
test pair-centroid-y-rows-uneven {a device with more fingers in one row fails in y} -body {
    catch {tunrung::fingers::check_centroid {A 0 A 0 B 0 A 0 B 1000 A 1000 B 1000 B 1000}} message
    set message
} -match glob -result "centroids differ by 500.0 nm: A at 250.0, B at 750.0"
test pair-centroid-y-rows-uneven-reversed {the same rows in the other order fail alike} -body {
    catch {tunrung::fingers::check_centroid {B 1000 B 1000 A 1000 B 1000 A 0 B 0 A 0 A 0}} message
    set message
} -match glob -result "centroids differ by 500.0 nm: B at 750.0, A at 250.0"
test pair-centroid-one-device {a record with a single matched device fails} -body {
    catch {tunrung::fingers::check_centroid {dummy 0 A 10 A 20 dummy 30}} message
    set message
} -match glob -result "*no matched device, or only one"
test pair-same-fingers {x and y records of the same fingers agree} -body {
    tunrung::fingers::check_same_fingers {dummy 0 A 10 B 20} {dummy 5 A 5 B 5}
} -result {}
test pair-same-fingers-owner {x and y records that name another owner fail} -body {
    catch {tunrung::fingers::check_same_fingers {dummy 0 A 10 B 20} {dummy 5 B 5 A 5}} message
    set message
} -match glob -result "*the x record has 'A' where the y record has 'B'"
test pair-same-fingers-length {x and y records of different length fail} -body {
    catch {tunrung::fingers::check_same_fingers {A 10 B 20} {A 5 B 5 B 5}} message
    set message
} -match glob -result "*differ in length"
test pair-same-fingers-garbled {a y record that is no list fails} -body {
    catch {tunrung::fingers::check_same_fingers {A 10 B 20} "A \{5"} message
    set message
} -match glob -result "*differ in length"

# picking the gate contact's stripe and nesting the joining bars
set strip {gate_x {5 15 25 35} stripe_x {0 10 20 30 40} gate_stripe {0 1 2 3}}
test pair-contact-nearer-later {the nearest stripe wins when it comes after a farther one} -body {
    tunrung::rows::contact_stripe $strip {X B X X} {C P C P C} B C
} -result 2
test pair-contact-nearer-earlier {the nearest stripe wins when it comes before a farther one} -body {
    tunrung::rows::contact_stripe $strip {X X B X} {C P C P C} B C
} -result 2
test pair-contact-tie-end-first {on a tie an inner stripe wins over an end stripe listed first} -body {
    tunrung::rows::contact_stripe $strip {B B X X} {C P C P C} B C
} -result 2
test pair-contact-tie-end-last {on a tie an inner stripe wins over an end stripe listed last} -body {
    tunrung::rows::contact_stripe $strip {X X B B} {C P C P C} B C
} -result 2
test pair-contact-none {a row without a stripe of the net fails} -body {
    catch {tunrung::rows::contact_stripe $strip {X X B B} {C P C P C} B Q} message
    set message
} -result "no stripe of Q for the gate contact of B"
proc joiner_x {buses joins} {
    set finished [tunrung::rows::finish nfet_01v8 1000 {{li 0 0 3000 1000}} $buses $joins {A B}]
    set result [dict create]
    foreach shape [dict get $finished shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "m1" && $y1 == -3000 && $y2 == 4300} {dict set result A $x1}
        if {$layer eq "m1" && $y1 == -1500 && $y2 == 2800} {dict set result B $x1}
    }
    return [expr {[dict get $result A] < [dict get $result B] ? "A outside B" : "B outside A"}]
}
set spread {{A -3000 -2700} {B -1500 -1200} {B 2500 2800} {A 4000 4300}}
test pair-joiners-nest {the net with the longer span joins outside the other} -body {
    joiner_x $spread {A left B left}
} -result "A outside B"
test pair-joiners-nest-reversed {the nesting does not depend on the order of buses and joins} -body {
    joiner_x [lreverse $spread] {B left A left}
} -result "A outside B"

# the nets that the ports reach on li and metal1, through mcon
proc touching {a b} {
    lassign $a - x1 y1 x2 y2
    lassign $b - u1 v1 u2 v2
    expr {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2}
}
proc port_nets {plan} {
    set shapes [lsearch -all -inline -regexp [dict get $plan shapes] {^(li|mcon|m1) }]
    set n [llength $shapes]
    for {set i 0} {$i < $n} {incr i} {set group($i) $i}
    set joins {li {li mcon} mcon {li m1} m1 {m1 mcon}}
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $shapes $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [lindex $shapes $j]
            if {[lindex $b 0] in [dict get $joins [lindex $a 0]] && [touching $a $b]} {
                set from $group($j)
                set to $group($i)
                if {$from == $to} continue
                for {set k 0} {$k < $n} {incr k} {
                    if {$group($k) == $from} {set group($k) $to}
                }
            }
        }
    }
    set nets [dict create]
    foreach port [dict get $plan ports] {
        set index [lsearch -exact $shapes [concat m1 [lrange $port 2 5]]]
        if {$index < 0} {error "the port [lindex $port 0] stands on no planned metal1 shape"}
        dict lappend nets $group($index) [lindex $port 0]
    }
    return [lsort [dict values $nets]]
}
test pair-nets-finds-short {the net count sees two ports joined by a planted li strap} -body {
    set plan [tunrung::plan $good]
    set da [lindex [dict get $plan ports] 0]
    set db [lindex [dict get $plan ports] 1]
    # at the buses' left ends, clear of the ring's li
    set x [lindex $da 2]
    dict lappend plan shapes [list li $x [lindex $da 3] [expr {$x + 100}] [lindex $db 5]] \
        [list mcon $x [lindex $da 3] [expr {$x + 100}] [expr {[lindex $da 3] + 100}]] \
        [list mcon $x [expr {[lindex $db 5] - 100}] [expr {$x + 100}] [lindex $db 5]]
    port_nets $plan
} -result "{DA DB} GA GB S VSS"
test pair-nets-separate {without the strap every port of the same pair is a net of its own} -body {
    port_nets [tunrung::plan $good]
} -result "DA DB GA GB S VSS"
foreach {name parameters} {
    nfet-source-one-row   {device nfet_01v8 w 2.0 l 2.0 fingers 4 shared source}
    nfet-drain-one-row    {device nfet_01v8 w 0.42 l 0.15 fingers 8 shared drain dummies 2}
    pfet-source-two-rows  {device pfet_01v8 w 1.0 l 0.5 fingers 8 shared source rows 2}
    pfet-drain-two-rows   {device pfet_01v8 w 2.5 l 1.0 fingers 40 shared drain rows 2}
    nfet-drain-two-rows   {device nfet_01v8 w 0.42 l 0.15 fingers 4 shared drain rows 2 dummies 2}
    pfet-source-odd-grid  {device pfet_01v8 w 0.42 l 0.155 fingers 12 shared source rows 2}
} {
    test pair-nets-$name "every port of a $name pair is a net of its own" -body {
        set plan [tunrung::plan [dict merge {generator pair cell c} $parameters]]
        llength [lsearch -all -inline -not [lmap group [port_nets $plan] {llength $group}] 1]
    } -result 0
}
foreach {name fingers} {
    two-devices   {IN 4 OUT 4}
    ratio         {IN 4 OUT 8}
    three-devices {IN 8 OUTA 8 OUTB 4}
} {
    test pair-nets-mirror-two-rows-$name "every port of a two-row mirror ($name) is a net of its own" -body {
        set plan [tunrung::plan [list generator mirror cell c device nfet_01v8 w 0.6 l 0.15 fingers $fingers rows 2]]
        llength [lsearch -all -inline -not [lmap group [port_nets $plan] {llength $group}] 1]
    } -result 0
}

cleanupTests
