# The beta-multiplier reference and its compensating VGS/R branch.

source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval sizing::reference {
    variable ratio 8
    variable ptat_target 250e-9
    variable comp_target 250e-9
    variable ptat_units 4
    variable comp_units 16
    # n: nfet, p: pfet; every device one finger of 4 um, the fitted width, or a whole number of them
    variable devices {
        diode        {model nfet_01v8 w 4 l 4 fingers 1}
        pair         {model nfet_01v8 w 32 l 4 fingers 8}
        mirror       {model pfet_01v8 w 32 l 4 fingers 8}
        mirror_diode {model pfet_01v8 w 32 l 4 fingers 8}
        comp_bias    {model pfet_01v8 w 32 l 4 fingers 8}
        comp_sense   {model nfet_01v8 w 80 l 2 fingers 20}
        comp_follower {model nfet_01v8 w 4 l 4 fingers 1}
        comp_diode   {model pfet_01v8 w 32 l 1 fingers 8}
        startup_upper {model nfet_01v8 w 0.42 l 8 fingers 1}
        startup_lower {model nfet_01v8 w 0.42 l 8 fingers 1}
    }
}

# Resistances at nominal sheet and 27 C that put the two branches at their targets at tt.
proc sizing::reference::size {table} {
    variable devices
    variable ptat_target
    variable comp_target
    variable ptat_units
    variable comp_units
    variable ratio
    set sizes [dict create devices $devices]
    set point [sizing::tt]
    set ohms [expr {[ekv::ut 27] * log($ratio) / $ptat_target}]
    set sizes [resistor $table $sizes ptat $ohms ptat_current $ptat_target wide $ptat_units res_xhigh_po_1p41]
    set gate [dict get [solve $table [dict replace $sizes comp_ohms 1e6] $point] sense_gate]
    set sizes [resistor $table $sizes comp [expr {$gate / $comp_target}] comp_current $comp_target narrow \
        $comp_units res_xhigh_po_0p35]
    set operating [solve $table $sizes $point]
    set ptat [dict get $operating ptat_current]
    set sense [dict get $operating sense_current]
    set comp [dict get $operating comp_current]
    dict set sizes drain_currents [dict create diode [dict get $operating diode_current] pair $ptat \
        mirror [dict get $operating diode_current] mirror_diode $ptat comp_bias $sense comp_sense $sense \
        comp_follower $comp comp_diode $comp]
    dict set sizes currents [dict create \
        reference_ptat [expr {2 * [dict get $operating ptat_current]}] \
        reference_comp [expr {[dict get $operating sense_current] + [dict get $operating comp_current]}]]
    dict set sizes notes [list \
        [format "The beta multiplier has a pair ratio of %d and %.1f kOhm, which gives %.0f nA at tt and 27 C." \
            $ratio [expr {[dict get $sizes ptat_ohms] / 1e3}] [expr {[dict get $operating ptat_current] * 1e9}]] \
        [format "The compensating branch puts the gate voltage of comp_sense, %.3f V at %.0f nA, across %.2f MOhm,\
            which gives %.0f nA." [dict get $operating sense_gate] [expr {[dict get $operating sense_current] * 1e9}] \
            [expr {[dict get $sizes comp_ohms] / 1e6}] [expr {[dict get $operating comp_current] * 1e9}]] \
        [format "comp_sense runs at an inversion coefficient of %.3f, in weak inversion, where its gate voltage\
            falls with temperature faster than the resistor does." [dict get $operating sense_ic]]]
    return $sizes
}

# Sizes with resistor NAME set so that QUANTITY is TARGET at tt, from a first value of OHMS; the current goes as
# one over the resistance near the answer, so a few rescalings settle it. The units come out as N of KIND.
proc sizing::reference::resistor {table sizes name ohms quantity target kind units model} {
    set point [sizing::tt]
    for {set k 0} {$k < 8} {incr k} {
        dict set sizes ${name}_ohms $ohms
        set ohms [expr {$ohms * [dict get [solve $table $sizes $point] $quantity] / $target}]
    }
    set l [sizing::unit_length $kind $ohms $units]
    set unit [dict get $sizing::resistor_units $kind]
    dict set sizes resistors $name [dict create model $model w [dict get $unit w] l $l units $units]
    dict set sizes ${name}_ohms [sizing::resistance $kind $l $units]
    return $sizes
}

# Operating point of the reference at POINT.
proc sizing::reference::solve {table sizes point} {
    set vdd [dict get $point vdd]
    set d [dict get $sizes devices]
    set r1 [sizing::at_point [dict get $sizes ptat_ohms] $point]
    # beta multiplier: the pair's current against the diode side's, on a log bisection
    set low [expr {log(1e-10)}]
    set high [expr {log(2e-5)}]
    for {set k 0} {$k < 80} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set current [expr {exp($middle)}]
        set state [multiplier $table $d $point $vdd $r1 $current]
        if {[dict get $state pair_current] > $current} {set low $middle} else {set high $middle}
    }
    set state [multiplier $table $d $point $vdd $r1 [expr {exp(($low + $high) / 2)}]]
    if {abs([dict get $state pair_current] / [dict get $state ptat_current] - 1) > 1e-4} {
        error "the beta multiplier has no operating point at [sizing::point_name $point]"
    }
    # compensating branch: comp_sense takes a copy of the PTAT current, comp_follower drives its gate
    set vsg [dict get $state mirror_gate]
    set follower_gate 1.0
    set r2 [sizing::at_point [expr {[dict exists $sizes comp_ohms] ? [dict get $sizes comp_ohms] : 1e6}] $point]
    for {set k 0} {$k < 60} {incr k} {
        set sense_current [sizing::current $table [dict get $d comp_bias] $point $vsg 0 [expr {$vdd - $follower_gate}]]
        set sense_gate [sizing::gate $table [dict get $d comp_sense] $point $sense_current 0 $follower_gate]
        set comp_current [expr {$sense_gate / $r2}]
        set comp_vsg [sizing::diode $table [dict get $d comp_diode] $point $comp_current]
        set next [sizing::gate $table [dict get $d comp_follower] $point $comp_current $sense_gate \
            [expr {$vdd - $comp_vsg}]]
        if {abs($next - $follower_gate) < 1e-7} break
        set follower_gate $next
    }
    set fitted [sizing::fet $table [dict get $d comp_sense] $point]
    return [dict merge $state [dict create sense_current $sense_current sense_gate $sense_gate \
        follower_gate $follower_gate comp_current $comp_current comp_gate $comp_vsg \
        sense_ic [ekv::ic $fitted [dict get $d comp_sense w] [dict get $d comp_sense l] $sense_current]]]
}

# One trial current in mirror_diode: the diode side's copy, the gate voltage, and the pair's current.
proc sizing::reference::multiplier {table d point vdd r1 current} {
    set vsg [sizing::diode $table [dict get $d mirror_diode] $point $current]
    set gate 0.5
    for {set k 0} {$k < 60} {incr k} {
        set copy [sizing::current $table [dict get $d mirror] $point $vsg 0 [expr {$vdd - $gate}]]
        set next [sizing::diode $table [dict get $d diode] $point $copy]
        if {abs($next - $gate) < 1e-7} break
        set gate $next
    }
    set pair [sizing::current $table [dict get $d pair] $point $gate [expr {$current * $r1}] [expr {$vdd - $vsg}]]
    return [dict create ptat_current $current pair_current $pair diode_current $copy gate $gate mirror_gate $vsg \
        source [expr {$current * $r1}]]
}

# A copy of FINGERS fingers of one of the reference's pFET diodes, law ptat or comp, into a drain at VD.
proc sizing::reference::copy {table sizes point law fingers vd} {
    variable solved
    set key [list $table $sizes $point]
    if {![info exists solved] || ![dict exists $solved $key]} {dict set solved $key [solve $table $sizes $point]}
    set state [dict get $solved $key]
    set device [copy_device $sizes $law $fingers]
    set gate [dict get $state [dict get {ptat mirror_gate comp comp_gate} $law]]
    return [sizing::current $table $device $point $gate 0 [expr {[dict get $point vdd] - $vd}]]
}

proc sizing::reference::copy_device {sizes law fingers} {
    set diode [dict get $sizes devices [dict get {ptat mirror_diode comp comp_diode} $law]]
    set finger [expr {[dict get $diode w] / [dict get $diode fingers]}]
    return [dict replace $diode w [expr {$finger * $fingers}] fingers $fingers]
}

proc sizing::reference::predict {table sizes point} {
    set state [solve $table $sizes $point]
    set vdd [dict get $point vdd]
    return [dict create \
        ptat_current [dict get $state ptat_current] \
        diode_current [dict get $state diode_current] \
        ptat_gate [dict get $state gate] \
        mirror_gate [expr {$vdd - [dict get $state mirror_gate]}] \
        sense_current [dict get $state sense_current] \
        sense_gate [dict get $state sense_gate] \
        follower_gate [dict get $state follower_gate] \
        comp_current [dict get $state comp_current] \
        comp_gate [expr {$vdd - [dict get $state comp_gate]}]]
}

# Node names: nb the nMOS gates, pb the PTAT pFET gates, a and b the compensating loop, pc its pFET gate.
proc sizing::reference::netlist {sizes} {
    set d [dict get $sizes devices]
    set lines [list "vsupply vdd 0 1.8"]
    lappend lines [sizing::deck_fet diode nb nb 0 0 [dict get $d diode]]
    lappend lines "vdiode nbm_s nb 0"
    lappend lines [sizing::deck_fet pair pb nb s 0 [dict get $d pair]]
    lappend lines [sizing::deck_resistor ptat s 0 [dict get $sizes ptat_ohms]]
    lappend lines [sizing::deck_fet mirror nbm_s pb vdd vdd [dict get $d mirror]]
    lappend lines [sizing::deck_fet mirror_diode pbm pb vdd vdd [dict get $d mirror_diode]]
    lappend lines "vptat pbm pb 0"
    lappend lines [sizing::deck_fet comp_bias bm pb vdd vdd [dict get $d comp_bias]]
    lappend lines "vsense bm b 0"
    lappend lines [sizing::deck_fet comp_sense b a 0 0 [dict get $d comp_sense]]
    lappend lines [sizing::deck_resistor comp a 0 [dict get $sizes comp_ohms]]
    lappend lines [sizing::deck_fet comp_follower cm b a 0 [dict get $d comp_follower]]
    lappend lines "vcomp pc cm 0"
    lappend lines [sizing::deck_fet comp_diode pc pc vdd vdd [dict get $d comp_diode]]
    lappend lines [sizing::deck_fet startup_upper pb pb mid 0 [dict get $d startup_upper]]
    lappend lines [sizing::deck_fet startup_lower mid mid nb 0 [dict get $d startup_lower]]
    return $lines
}

proc sizing::reference::deck {sizes} {
    set lines [netlist $sizes]
    lappend lines ".nodeset v(nb)=0.55 v(pb)=0.9 v(b)=0.8 v(a)=0.4 v(pc)=0.9"
    return [dict create netlist [join $lines \n] measure [sizing::lines {
        op
        let ptat_current = i(vptat)
        echo CHECK ptat_current $&ptat_current
        let diode_current = i(vdiode)
        echo CHECK diode_current $&diode_current
        let ptat_gate = v(nb)
        echo CHECK ptat_gate $&ptat_gate
        let mirror_gate = v(pb)
        echo CHECK mirror_gate $&mirror_gate
        let sense_current = i(vsense)
        echo CHECK sense_current $&sense_current
        let sense_gate = v(a)
        echo CHECK sense_gate $&sense_gate
        let follower_gate = v(b)
        echo CHECK follower_gate $&follower_gate
        let comp_current = i(vcomp)
        echo CHECK comp_current $&comp_current
        let comp_gate = v(pc)
        echo CHECK comp_gate $&comp_gate
    }]]
}
