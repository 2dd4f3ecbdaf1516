# The trimmed ramp source with its cascode, steering and reset switch, and the V_L source.

source [file join [file dirname [file normalize [info script]]] reference.tcl]
source [file join $sizing::root design ramp_cap.tcl]
source [file join [file dirname [file normalize [info script]]] check.tcl]
source [file join $sizing::root design window.tcl]

namespace eval sizing::ramp {
    # the trim's target code width at the input (design review row 20), a fifth of it at the comparator a clock
    variable code_width 6.15e-3
    variable slope [expr {$code_width / 5 / 100e-9}]
    # the two-point search's inputs
    variable search_inputs {0.3 1.3}
    variable base_units 38
    variable trim_bits 6
    variable ramp_sigma 0.03
    variable vl_target 0.0210
    variable vl_current 1e-6
    variable ramp_level 0.15
    # follower gate and junctions on the ramp net (design review row 6) and the array's wiring share
    variable gate_farad 60e-15
    variable wiring 0.014
    variable devices {
        unit          {model pfet_01v8 w 4 l 4 fingers 1}
        diode         {model pfet_01v8 w 76 l 4 fingers 19}
        sum_diode     {model nfet_01v8 w 256 l 4 fingers 64}
        sum_cascode   {model nfet_01v8 w 256 l 4 fingers 64}
        sink          {model nfet_01v8 w 4 l 4 fingers 1}
        sink_cascode  {model nfet_01v8 w 4 l 4 fingers 1}
        cascode       {model pfet_01v8 w 4 l 4 fingers 1}
        ramp_steer    {model nfet_01v8 w 0.42 l 0.5 fingers 1}
        dump_steer    {model nfet_01v8 w 0.42 l 0.5 fingers 1}
        reset_switch  {model nfet_01v8 w 0.42 l 1 fingers 1}
        reset_dummy   {model nfet_01v8 w 0.42 l 0.5 fingers 1}
    }
}

# Ramp capacitance at a cap corner: the array's units from the kit's model, its wiring, the follower's gate.
proc sizing::ramp::capacitance {corner} {
    variable gate_farad
    variable wiring
    set kit [mismatch::kit_folder]
    set units [ramp_cap::read_units [file join $sizing::root views spice ramp_cap.spice]]
    set passive [dict get {nom tt high ss low ff} $corner]
    set farad [expr {[ramp_cap::capacitance_pf $units [ramp_cap::unit_model $kit $passive]] * 1e-12}]
    return [expr {$farad * (1 + $wiring) + $gate_farad}]
}

# Current of PTAT and COMP fingers of the reference's copies into VD at tt and TEMP, times R(T)/R(27 C) for a
# voltage across a resistor.
proc sizing::ramp::mixed {table reference ptat comp vd temp kind} {
    set point [dict replace [sizing::tt] temp $temp]
    set current 0.0
    if {$ptat > 0} {set current [sizing::reference::copy $table $reference $point ptat $ptat $vd]}
    if {$comp > 0} {
        set current [expr {$current + [sizing::reference::copy $table $reference $point comp $comp $vd]}]
    }
    if {$kind eq "voltage"} {
        set current [expr {$current * [sizing::at_point 1.0 $point] / [sizing::at_point 1.0 [sizing::tt]]}]
    }
    return $current
}

# Whole fingers of the two copies with TOTAL fingers in all whose sum is flattest at -40 and 125 C against 27 C.
proc sizing::ramp::mix {table reference total vd kind} {
    set best {}
    for {set ptat 0} {$ptat <= $total} {incr ptat} {
        set comp [expr {$total - $ptat}]
        set room [mixed $table $reference $ptat $comp $vd 27 $kind]
        set drift 0.0
        foreach temp {-40 125} {
            set drift [expr {max($drift, abs([mixed $table $reference $ptat $comp $vd $temp $kind] / $room - 1))}]
        }
        if {$best eq "" || $drift < [lindex $best 2]} {set best [list $ptat $comp $drift]}
    }
    return [lrange $best 0 1]
}

# Whole fingers of the sum's two copies, TOTAL in all, whose ramp current is flattest at -40 and 125 C.
proc sizing::ramp::ramp_mix {table sizes total} {
    set best {}
    for {set ptat 0} {$ptat <= $total} {incr ptat} {
        set trial [dict replace $sizes sum [list $ptat [expr {$total - $ptat}]]]
        set room [dict get [currents $table $trial [sizing::tt]] ramp_current]
        set drift 0.0
        foreach temp {-40 125} {
            set current [dict get [currents $table $trial [dict replace [sizing::tt] temp $temp]] ramp_current]
            set drift [expr {max($drift, abs($current / $room - 1))}]
        }
        if {$best eq "" || $drift < [lindex $best 2]} {set best [list $ptat [expr {$total - $ptat}] $drift]}
    }
    return [lrange $best 0 1]
}

proc sizing::ramp::size {table} {
    variable devices
    variable base_units
    variable trim_bits
    variable ramp_sigma
    variable vl_target
    variable vl_current
    set reference [sizing::reference::size $table]
    set per_finger [expr {[dict get [sizing::reference::solve $table $reference [sizing::tt]] ptat_current] /
        [dict get $reference devices mirror_diode fingers]}]
    set sizes [dict create reference $reference devices $devices]
    # V_L: a mix whose I R holds still over temperature, into one wide unit
    set fingers [expr {int(round($vl_current / $per_finger))}]
    dict set sizes vl [mix $table $reference $fingers $vl_target voltage]
    lassign [dict get $sizes vl] vl_ptat vl_comp
    set current [mixed $table $reference $vl_ptat $vl_comp $vl_target 27 current]
    set l [sizing::unit_length wide [expr {$vl_target / $current}] 1]
    dict set sizes resistors vl [dict create model res_xhigh_po_1p41 w 1.41 l $l units 1]
    dict set sizes vl_ohms [sizing::resistance wide $l 1]
    # the sum's mix: the flattest at tt, then the neighbour with the widest window
    set total 16
    lassign [ramp_mix $table $sizes $total] flattest
    set best {}
    for {set ptat [expr {max(0, $flattest - 1)}]} {$ptat <= min($total, $flattest + 1)} {incr ptat} {
        set trial [dict replace $sizes sum [list $ptat [expr {$total - $ptat}]]]
        set worst [window::worst [window_rows $table $trial]]
        set least [expr {min([lindex [dict get $worst top_mv] 0], [lindex [dict get $worst bottom_mv] 0])}]
        if {$best eq "" || $least > [lindex $best 1]} {set best [list $ptat $least]}
    }
    dict set sizes sum [list [lindex $best 0] [expr {$total - [lindex $best 0]}]]
    # ramp diode units that centre the corner spread in the trim's span
    set most [expr {$base_units + (1 << $trim_bits) - 1}]
    set centre [expr {sqrt($base_units * $most)}]
    lassign [spread $table $sizes] least greatest
    set units [expr {round([dict get $sizes devices diode fingers] * $centre / sqrt($least * $greatest))}]
    dict set sizes devices diode [dict replace [dict get $sizes devices diode] w [expr {4.0 * $units}] fingers $units]
    set spread [spread $table $sizes]
    dict set sizes spread $spread
    lassign $spread least greatest least_at greatest_at
    set low [expr {$least * (1 - 3 * $ramp_sigma)}]
    set high [expr {$greatest * (1 + 3 * $ramp_sigma)}]
    dict set sizes code [expr {int(round([units_needed $table $sizes [sizing::tt]])) - $base_units}]
    set tt [predict $table $sizes [sizing::tt]]
    set legs [expr {$base_units + [dict get $sizes code]}]
    dict set sizes drain_currents [dict create unit [expr {[dict get $tt ramp_current] / $legs}] \
        diode [dict get $tt sink_current] sum_diode [dict get $tt sum_current] \
        sum_cascode [dict get $tt sum_current] sink [dict get $tt sink_current] \
        sink_cascode [dict get $tt sink_current] cascode [dict get $tt ramp_current] \
        ramp_steer [dict get $tt ramp_current]]
    dict set sizes currents [dict create ramp_sum [dict get $tt sum_current] ramp_sink [dict get $tt sink_current] \
        ramp [dict get $tt ramp_current] \
        vl [dict get $tt vl_current]]
    lassign [dict get $sizes sum] sum_ptat sum_comp
    dict set sizes notes [list \
        [format "The ramp's sum takes %d PTAT and %d compensating fingers of the reference's copies, %.1f nA at tt,\
            and its sink passes one sixty-fourth of it to a ramp diode of %d units." $sum_ptat $sum_comp \
            [expr {[dict get $tt sum_current] * 1e9}] $units] \
        [format "The ramp needs %.1f to %.1f units of the trim at 27 C and 1.8 V over the process, resistor and\
            capacitor corners (least at %s, greatest at %s). With %.0f %% sigma of mismatch at three sigma that is\
            %.1f to %.1f against the trim's %d to %d." $least $greatest $least_at $greatest_at \
            [expr {100 * $ramp_sigma}] $low $high $base_units $most] \
        [format "At tt the trim sits at code %d, %d units of %.3f nA." [dict get $sizes code] \
            [expr {$base_units + [dict get $sizes code]}] [expr {[dict get $tt ramp_current] / ($base_units + [dict get $sizes code]) * 1e9}]] \
        [format "V_L takes %d PTAT and %d compensating fingers, %.0f nA into %.1f kOhm, %.2f mV at tt." \
            $vl_ptat $vl_comp [expr {$current * 1e9}] [expr {[dict get $sizes vl_ohms] / 1e3}] \
            [expr {[dict get $tt vl_voltage] * 1e3}]] \
        "The cascode's gate sits at VSS, which leaves the legs the supply less the cascode's VSG, at least\
            [format %.2f [expr {1.62 - [dict get [predict $table $sizes [dict create process ss vdd 1.62 temp -40 res high cap high]] leg_drain]}]] V\
            at ss, 1.62 V and -40 C, with no bias branch."]
    return $sizes
}

# The search's landing error: half the largest trim step, one unit of the base when the trim is at its least, and
# one code of the difference between the two search inputs' codes (design review row 24).
proc sizing::ramp::trim_error {} {
    variable base_units
    variable code_width
    variable search_inputs
    lassign $search_inputs low high
    return [expr {0.5 / $base_units + $code_width / ($high - $low)}]
}

# Slope drift and ramp start at every check point; the trim is set at 27 C and 1.8 V of the same corners.
# The reset switch releases between none and all of its channel charge onto the ramp and its half-size dummy
# takes back half of it, so the start moves by at most half the channel charge over the ramp capacitance.
# With EDGES the rows take V0 at the band's ends, 19 and 24 mV, as the architecture's inequalities do; without, the
# predicted start at each point.
proc sizing::ramp::window_rows {table sizes {edges 0}} {
    variable code_width
    set rows {}
    foreach point [sizing::points] {
        set trim [dict replace $point vdd 1.8 temp 27]
        set current [dict get [currents $table $sizes $point] ramp_current]
        set base [dict get [currents $table $sizes $trim] ramp_current]
        set drift [expr {$current / $base - 1}]
        set predicted [predict $table $sizes $point]
        set vl [dict get $predicted vl_voltage]
        set start [expr {$vl + $current * [sizing::at_point [dict get $sizes vl_ohms] $point]}]
        set injection [injection $table $sizes $point $vl]
        if {$edges} {
            lappend rows [list [sizing::point_name $point] $code_width [trim_error] $drift 0.019 0.024]
        } else {
            lappend rows [list [sizing::point_name $point] $code_width [trim_error] $drift \
                [expr {$start - $injection}] [expr {$start + $injection}]]
        }
    }
    return $rows
}

# Half the reset switch's channel charge over the ramp capacitance, the most that the switch and its half-size
# dummy can leave on the ramp at release when the switch's charge splits anyhow between its two sides.
proc sizing::ramp::injection {table sizes point vl} {
    set unit [dict get $sizes devices reset_switch]
    set cox [expr {3.9 * 8.854e-12 / 4.148e-9}]
    set vt [dict get [sizing::fet $table $unit $point] vt0]
    set charge [expr {[dict get $unit w] * [dict get $unit l] * 1e-12 * $cox * ([dict get $point vdd] - $vl - $vt)}]
    return [expr {$charge / 2 / [capacitance [dict get $point cap]]}]
}

# Window rows from the check's simulated ramp current and V_L at every check point, each against the simulated
# current at 27 C and 1.8 V of its own corners.
proc sizing::ramp::simulated_rows {table sizes simulated} {
    variable code_width
    set rows {}
    foreach point [sizing::points] {
        set process [dict get $point process]
        set key [list [dict get $point temp] [format %g [dict get $point vdd]]]
        set current [dict get $simulated $process [list {*}$key ramp_current]]
        set base [dict get $simulated $process [list 27 1.8 ramp_current]]
        set vl [dict get $simulated $process [list {*}$key vl_voltage]]
        set start [expr {$vl + $current * [sizing::at_point [dict get $sizes vl_ohms] $point]}]
        set injection [injection $table $sizes $point $vl]
        lappend rows [list [sizing::point_name $point] $code_width [trim_error] [expr {$current / $base - 1}] \
            [expr {$start - $injection}] [expr {$start + $injection}]]
    }
    return $rows
}

# Units of the trim needed for the target slope at POINT; the unit current moves with the corner.
proc sizing::ramp::units_needed {table sizes point} {
    variable slope
    set unit [dict get [currents $table $sizes $point] unit_current]
    return [expr {[capacitance [dict get $point cap]] * $slope / $unit}]
}

# Least and greatest units needed over every process and passive corner at 27 C and 1.8 V.
proc sizing::ramp::spread {table sizes} {
    set least {}
    set greatest {}
    foreach process {tt ss ff sf fs} {
        foreach res {nom high low} {
            foreach cap {nom high low} {
                set point [dict create process $process vdd 1.8 temp 27 res $res cap $cap]
                set units [units_needed $table $sizes $point]
                if {$least eq "" || $units < [lindex $least 0]} {set least [list $units [sizing::point_name $point]]}
                if {$greatest eq "" || $units > [lindex $greatest 0]} {
                    set greatest [list $units [sizing::point_name $point]]
                }
            }
        }
    }
    return [list [lindex $least 0] [lindex $greatest 0] [lindex $least 1] [lindex $greatest 1]]
}

# Currents of the ramp chain at POINT with the ramp held at ramp_level.
proc sizing::ramp::currents {table sizes point {code ""}} {
    variable base_units
    variable ramp_level
    set d [dict get $sizes devices]
    set reference [dict get $sizes reference]
    set vdd [dict get $point vdd]
    lassign [dict get $sizes sum] ptat comp
    # sum diode under a cascode of the sink's cascode density, so that the sink's drain matches the diode's
    set cascode_gate [dict get [sizing::reference::solve $table $reference $point] gate]
    set sum_gate 0.55
    set sum_drain 0.1
    for {set k 0} {$k < 60} {incr k} {
        set sum 0.0
        if {$ptat > 0} {set sum [sizing::reference::copy $table $reference $point ptat $ptat $sum_gate]}
        if {$comp > 0} {set sum [expr {$sum + [sizing::reference::copy $table $reference $point comp $comp $sum_gate]}]}
        set next_gate [sizing::gate $table [dict get $d sum_diode] $point $sum 0 $sum_drain]
        set next_drain [sizing::source $table [dict get $d sum_cascode] $point $sum $cascode_gate $next_gate]
        if {abs($next_gate - $sum_gate) < 1e-7 && abs($next_drain - $sum_drain) < 1e-7} break
        set sum_gate $next_gate
        set sum_drain $next_drain
    }
    # sink under its cascode, whose gate is the reference's nMOS gate, so that its drain keeps still with VDD
    set sink_drain 0.1
    set vsg 0.5
    for {set k 0} {$k < 40} {incr k} {
        set sink [sizing::current $table [dict get $d sink] $point $sum_gate 0 $sink_drain]
        set next_vsg [sizing::diode $table [dict get $d diode] $point $sink]
        set next_drain [sizing::source $table [dict get $d sink_cascode] $point $sink $cascode_gate \
            [expr {$vdd - $next_vsg}]]
        if {abs($next_vsg - $vsg) < 1e-7 && abs($next_drain - $sink_drain) < 1e-7} break
        set vsg $next_vsg
        set sink_drain $next_drain
    }
    if {$code eq ""} {set code [expr {[dict exists $sizes code] ? [dict get $sizes code] : 24}]}
    set units [expr {$base_units + $code}]
    # legs' drain under the cascode, whose gate is at VSS: the cascode's current rises with it, the legs' falls
    set legs [dict replace [dict get $d unit] w [expr {4.0 * $units}] fingers $units]
    set low $ramp_level
    set high $vdd
    for {set k 0} {$k < 36} {incr k} {
        set drain [expr {($low + $high) / 2}]
        set ramp [sizing::current $table $legs $point $vsg 0 [expr {$vdd - $drain}]]
        set through [sizing::current $table [dict get $d cascode] $point $vdd [expr {$vdd - $drain}] \
            [expr {$vdd - $ramp_level}]]
        if {$through > $ramp} {set high $drain} else {set low $drain}
    }
    return [dict create sum_current $sum sum_gate $sum_gate sum_drain $sum_drain sink_current $sink \
        sink_drain $sink_drain \
        diode_gate [expr {$vdd - $vsg}] \
        leg_drain $drain ramp_current $ramp unit_current [expr {$ramp / $units}]]
}

proc sizing::ramp::predict {table sizes point} {
    variable vl_target
    set state [currents $table $sizes $point]
    set reference [dict get $sizes reference]
    lassign [dict get $sizes vl] vl_ptat vl_comp
    set r [sizing::at_point [dict get $sizes vl_ohms] $point]
    set voltage $vl_target
    for {set k 0} {$k < 40} {incr k} {
        set current 0.0
        if {$vl_ptat > 0} {set current [sizing::reference::copy $table $reference $point ptat $vl_ptat $voltage]}
        if {$vl_comp > 0} {
            set current [expr {$current + [sizing::reference::copy $table $reference $point comp $vl_comp $voltage]}]
        }
        set next [expr {$current * $r}]
        if {abs($next - $voltage) < 1e-9} break
        set voltage $next
    }
    return [dict merge [dict remove $state unit_current] [dict create vl_current $current vl_voltage $voltage]]
}

proc sizing::ramp::deck {sizes} {
    variable base_units
    variable ramp_level
    set d [dict get $sizes devices]
    set reference [dict get $sizes reference]
    lassign [dict get $sizes sum] sum_ptat sum_comp
    lassign [dict get $sizes vl] vl_ptat vl_comp
    set units [expr {$base_units + [dict get $sizes code]}]
    set lines [sizing::reference::netlist $reference]
    foreach {name drain ptat comp} [list sum ns $sum_ptat $sum_comp vl vl $vl_ptat $vl_comp] {
        if {$ptat > 0} {
            lappend lines [sizing::deck_fet ${name}_ptat $drain pb vdd vdd [sizing::reference::copy_device $reference ptat $ptat]]
        }
        if {$comp > 0} {
            lappend lines [sizing::deck_fet ${name}_comp $drain pc vdd vdd [sizing::reference::copy_device $reference comp $comp]]
        }
    }
    lappend lines "vsum ns nt 0"
    lappend lines [sizing::deck_fet sum_cascode nt nb nsd 0 [dict get $d sum_cascode]]
    lappend lines [sizing::deck_fet sum_diode nsd nt 0 0 [dict get $d sum_diode]]
    lappend lines [sizing::deck_fet sink sd nt 0 0 [dict get $d sink]]
    lappend lines [sizing::deck_fet sink_cascode prs nb sd 0 [dict get $d sink_cascode]]
    lappend lines "vsink pr prs 0"
    lappend lines [sizing::deck_fet diode pr pr vdd vdd [dict get $d diode]]
    lappend lines [sizing::deck_fet legs k pr vdd vdd [dict replace [dict get $d unit] w [expr {4.0 * $units}] \
        fingers $units]]
    lappend lines [sizing::deck_fet cascode x 0 k vdd [dict get $d cascode]]
    lappend lines [sizing::deck_fet ramp_steer x vdd rampm 0 [dict get $d ramp_steer]]
    lappend lines "vramp rampm 0 $ramp_level"
    lappend lines [sizing::deck_fet dump_steer x 0 vl 0 [dict get $d dump_steer]]
    lappend lines "vvl vl vlr 0"
    lappend lines [sizing::deck_resistor vl vlr 0 [dict get $sizes vl_ohms]]
    lappend lines ".nodeset v(nb)=0.55 v(pb)=0.9 v(b)=0.8 v(a)=0.4 v(pc)=0.9"
    return [dict create netlist [join $lines \n] measure [sizing::lines {
        op
        let sum_current = i(vsum)
        echo CHECK sum_current $&sum_current
        let sum_gate = v(ns)
        echo CHECK sum_gate $&sum_gate
        let sum_drain = v(nsd)
        echo CHECK sum_drain $&sum_drain
        let sink_current = i(vsink)
        echo CHECK sink_current $&sink_current
        let sink_drain = v(sd)
        echo CHECK sink_drain $&sink_drain
        let diode_gate = v(pr)
        echo CHECK diode_gate $&diode_gate
        let leg_drain = v(k)
        echo CHECK leg_drain $&leg_drain
        let ramp_current = i(vramp)
        echo CHECK ramp_current $&ramp_current
        let vl_current = i(vvl)
        echo CHECK vl_current $&vl_current
        let vl_voltage = v(vl)
        echo CHECK vl_voltage $&vl_voltage
    }]]
}
