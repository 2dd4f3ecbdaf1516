# Hand sizing of the comparator's source followers, folded first stage, gain stage and inverter.

namespace eval sizing::comparator {
    # the divided input and the ramp at the comparator, in V
    variable input_low 0.028
    variable input_high 0.292
    variable input_middle 0.150
    variable lsb 0.9375e-3
    variable gain_step 0.001
    variable gain_limit 0.5
    variable delay_budget 40e-9
    variable delay_row 80e-9
    variable offset_budget 2e-3
    variable offset_limit 4e-3
    variable sample_count 40
    variable sample_span 0.05
    # the input's step in the delay run, after the first stage has settled at its idle level
    variable step_time 100e-9

    # Every bias is a reference leg of 0.25 uA at tt, 27 C into a diode of one finger, copied by whole fingers.
    variable leg 0.25e-6
    variable law ptat

    # where the architecture and design review row 12 place the followers' compliance limit
    variable follower_points {
        {process ss vdd 1.62 temp -40 res high cap high}
        {process sf vdd 1.62 temp -40 res nom cap nom}
        {process sf vdd 1.98 temp -40 res nom cap nom}
        {process sf vdd 1.62 temp 125 res nom cap nom}
        {process sf vdd 1.98 temp 125 res nom cap nom}
        {process fs vdd 1.62 temp -40 res nom cap nom}
        {process fs vdd 1.98 temp -40 res nom cap nom}
        {process fs vdd 1.62 temp 125 res nom cap nom}
        {process fs vdd 1.98 temp 125 res nom cap nom}
    }

    # Capacitance per um2 of gate oxide, from the kit's model cards (toxe 4.148 nm for nfet_01v8 and
    # 4.23 nm for pfet_01v8, epsrox 3.9), and per um of gate edge: overlap (cgso) and junction sidewall
    # (cjswgs) at tt. The schematic carries no diffusion area (ad = as = 0), so no area junction is counted.
    variable oxide {nfet_01v8 8.33e-15 pfet_01v8 8.16e-15}
    variable overlap {nfet_01v8 0.245e-15 pfet_01v8 0.052e-15}
    variable sidewall {nfet_01v8 0.24e-15 pfet_01v8 0.24e-15}
    # the flop that CMP drives, about two minimum gates
    variable output_load 2e-15
    # res_xhigh_po sheet resistance in the kit's nominal parameters, Ohm per square
    variable sheet 2000.0
    variable resistor_corners {nom 1.0 high 1.15 low 0.85}
}

# Devices and their currents

proc sizing::comparator::model_point {table sizes name point} {
    set device [dict get $sizes devices $name]
    return [ekv::point $table [dict get $device model] [dict get $device l] [dict get $point process] \
        [dict get $point temp]]
}

# Drain current of one named device from node voltages, positive in its normal direction of conduction.
# Each instance of a matched pair (a and b) is one such device. The table's body data carry the source's
# rise above the bulk, so a pFET is taken from its well at VDD. ekv::current takes kappa and VT0 at the
# terminal passed as the source, so a reversed device is passed with its terminals swapped.
proc sizing::comparator::current {table sizes name point vg vs vd} {
    set device [dict get $sizes devices $name]
    set ekv [model_point $table $sizes $name $point]
    set w [dict get $device w]
    set l [dict get $device l]
    if {[dict get $device model] ne "nfet_01v8"} {
        set vdd [dict get $point vdd]
        lassign [list [expr {$vdd - $vg}] [expr {$vdd - $vs}] [expr {$vdd - $vd}]] vg vs vd
    }
    if {$vd < $vs} {
        return [expr {-[ekv::current $ekv $w $l $vg $vd $vs]}]
    }
    return [ekv::current $ekv $w $l $vg $vs $vd]
}

# Root of FUNCTION (a command prefix taking one voltage) between LOW and HIGH by bisection to 1 uV.
proc sizing::comparator::solve {function low high what} {
    set at_low [{*}$function $low]
    set at_high [{*}$function $high]
    if {($at_low > 0) == ($at_high > 0)} {
        error "$what: no solution between $low and $high V"
    }
    while {$high - $low > 1e-6} {
        set middle [expr {0.5 * ($low + $high)}]
        if {([{*}$function $middle] > 0) == ($at_low > 0)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc sizing::comparator::diode_error {table sizes name point id v} {
    set vdd [dict get $point vdd]
    set source [expr {[dict get $sizes devices $name model] eq "nfet_01v8" ? 0.0 : $vdd}]
    return [expr {[current $table $sizes $name $point $v $source $v] - $id}]
}

# Gate and drain voltage of a diode-connected device carrying ID.
proc sizing::comparator::diode {table sizes name point id} {
    return [solve [list [namespace current]::diode_error $table $sizes $name $point $id] 0.0 \
        [dict get $point vdd] "the diode $name at $id A"]
}

proc sizing::comparator::bias_current {nominal point} {
    variable law
    return [sizing::laws::current $law $nominal $point]
}

# Follower

proc sizing::comparator::follower_error {table sizes point input bias out} {
    set follower [current $table $sizes follower $point $input $out 0.0]
    set load [current $table $sizes follower_bias $point $bias [dict get $point vdd] $out]
    return [expr {$follower - $load}]
}

proc sizing::comparator::follower_output {table sizes point input bias} {
    return [solve [list [namespace current]::follower_error $table $sizes $point $input $bias] $input \
        [dict get $point vdd] "the follower at $input V"]
}

proc sizing::comparator::follower_bias {table sizes point} {
    variable leg
    return [diode $table $sizes follower_bias_diode $point [bias_current $leg $point]]
}

# Small-signal gain at INPUT, as the deck measures it, over one gain_step either side.
proc sizing::comparator::follower_gain {table sizes point input bias} {
    variable gain_step
    set below [follower_output $table $sizes $point [expr {$input - $gain_step}] $bias]
    set above [follower_output $table $sizes $point [expr {$input + $gain_step}] $bias]
    return [expr {($above - $below) / (2 * $gain_step)}]
}

# First stage at balance

proc sizing::comparator::tail_error {table sizes point gate fold bias tail} {
    set pair [current $table $sizes pair $point $gate $tail $fold]
    return [expr {2 * $pair - [current $table $sizes tail $point $bias 0.0 $tail]}]
}

proc sizing::comparator::fold_error {table sizes point pair first source cascode fold} {
    set vdd [dict get $point vdd]
    set down [current $table $sizes cascode $point $cascode $fold $first]
    set up [current $table $sizes source $point $source $vdd $fold]
    return [expr {$down - ($up - $pair)}]
}

# Node voltages and currents of the first stage with both followers at GATE. At balance the load resistor
# carries no current and the output side of the mirror sits at the diode side's voltage.
proc sizing::comparator::first_stage {table sizes point gate} {
    variable leg
    set vdd [dict get $point vdd]
    set tail_bias [diode $table $sizes tail_diode $point [bias_current $leg $point]]
    set source_bias [diode $table $sizes source_diode $point [bias_current $leg $point]]
    set cascode_bias [diode $table $sizes cascode_diode $point [bias_current $leg $point]]
    set fold [expr {$vdd - 0.2}]
    set first 0.5
    for {set pass 0} {$pass < 50} {incr pass} {
        set tail [solve [list [namespace current]::tail_error $table $sizes $point $gate $fold $tail_bias] \
            0.0 $gate "the tail at $gate V"]
        set pair [current $table $sizes pair $point $gate $tail $fold]
        set previous [list $fold $first]
        set fold [solve [list [namespace current]::fold_error $table $sizes $point $pair $first $source_bias \
            $cascode_bias] $first $vdd "the folding node"]
        set branch [expr {[current $table $sizes source $point $source_bias $vdd $fold] - $pair}]
        if {$branch <= 0} {
            error "the pair takes all of the folding current at [dict get $point process], [dict get $point temp] C"
        }
        set first [diode $table $sizes mirror_diode $point $branch]
        lassign $previous last_fold last_first
        if {abs($fold - $last_fold) < 1e-6 && abs($first - $last_first) < 1e-6} break
    }
    return [dict create tail_bias $tail_bias source_bias $source_bias cascode_bias $cascode_bias tail $tail \
        tail_current [current $table $sizes tail $point $tail_bias 0.0 $tail] pair $pair fold $fold \
        source_current [current $table $sizes source $point $source_bias $vdd $fold] branch $branch first $first]
}

# Gain stage and inverter

proc sizing::comparator::inverter_error {table sizes point x} {
    set half [expr {[dict get $point vdd] / 2}]
    set down [current $table $sizes inverter_pull_down $point $x 0.0 $half]
    set up [current $table $sizes inverter_pull_up $point $x [dict get $point vdd] $half]
    return [expr {$down - $up}]
}

proc sizing::comparator::gain_error {table sizes point source_bias output x} {
    set down [current $table $sizes gain $point $x 0.0 $output]
    set up [current $table $sizes gain_load $point $source_bias [dict get $point vdd] $output]
    return [expr {$down - $up}]
}

# The inverter's input at CMP = VDD/2, and the first stage's output that puts the gain stage there.
proc sizing::comparator::switching {table sizes point source_bias} {
    set vdd [dict get $point vdd]
    set inverter [solve [list [namespace current]::inverter_error $table $sizes $point] 0.0 $vdd \
        "the inverter's switching point"]
    set gain [solve [list [namespace current]::gain_error $table $sizes $point $source_bias $inverter] 0.0 $vdd \
        "the gain stage's switching point"]
    return [dict create inverter $inverter gain $gain \
        gain_current [current $table $sizes gain_load $point $source_bias $vdd $inverter] \
        inverter_current [current $table $sizes inverter_pull_down $point $inverter 0.0 [expr {$vdd / 2}]]]
}

# Sizing

proc sizing::comparator::device {model w l fingers} {
    return [dict create model $model w $w l $l fingers $fingers]
}

# The followers on fingers of 4 by 1 um and their bias on 4 by 8 um, whose low gm against the follower's
# keeps its share of the offset small.
proc sizing::comparator::follower_candidate {fingers legs} {
    return [dict create devices [dict create \
        follower [device pfet_01v8 [expr {4.0 * $fingers}] 1 $fingers] \
        follower_bias [device pfet_01v8 [expr {4.0 * $legs}] 8 $legs] \
        follower_bias_diode [device pfet_01v8 4.0 8 1]]]
}

# Least follower gain over the follower points with the followers' and their bias's sizes in SIZES.
proc sizing::comparator::least_follower_gain {table sizes} {
    variable follower_points
    variable input_high
    set rows {}
    foreach point $follower_points {
        lappend rows [list [follower_gain $table $sizes $point $input_high [follower_bias $table $sizes $point]] $point]
    }
    return [extreme least $rows]
}

# The row {value ...} of ROWS with the least or the greatest value.
proc sizing::comparator::extreme {which rows} {
    if {[llength $rows] == 0} {error "no rows to pick the $which from"}
    set picked [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set value [lindex $row 0]
        switch -- $which {
            least {if {$value < [lindex $picked 0]} {set picked $row}}
            greatest {if {$value > [lindex $picked 0]} {set picked $row}}
            default {error "the pick is least or greatest, not '$which'"}
        }
    }
    return $picked
}

# Least saturation margin past 4 UT of the folding source and of the cascode over the check points, with
# both inputs at the bottom of the range, and where it falls.
proc sizing::comparator::fold_margin {table sizes point} {
    variable input_low
    set vdd [dict get $point vdd]
    set out [follower_output $table $sizes $point $input_low [follower_bias $table $sizes $point]]
    set stage [first_stage $table $sizes $point $out]
    set saturation [expr {4 * [ekv::ut [dict get $point temp]]}]
    set fold [dict get $stage fold]
    return [expr {min($vdd - $fold, $fold - [dict get $stage first]) - $saturation}]
}

proc sizing::comparator::least_fold_margin {table sizes} {
    set rows {}
    foreach point [sizing::points] {
        lappend rows [list [fold_margin $table $sizes $point] $point]
    }
    return [extreme least $rows]
}

proc sizing::comparator::size {table} {
    variable leg
    variable gain_limit
    variable input_high
    set notes {}

    # Followers. Their threshold refers to the input one to one, so the offset and not the gain sets their
    # size. Sixteen fingers of 4 by 1 um give 0.73 mV a device. They take three legs, not the architecture's
    # two, which shortened the schematic's delay at ss, 1.62 V, -40 C from 68 to 60 ns in the second pass.
    set legs 3
    set fingers 16
    set chosen [follower_candidate $fingers $legs]
    lassign [least_follower_gain $table $chosen] gain where
    if {$gain < 1.1 * $gain_limit} {
        error "the followers of $fingers fingers keep a gain of $gain at $input_high V, under [expr {1.1 * $gain_limit}]"
    }
    set devices [dict get $chosen devices]
    lappend notes [format "The followers are pfet_01v8 of %d fingers of 4 by 1 um at %.2f uA, with a gain of\
        %.3f at 292 mV at their worst point (%s, %s V, %s C), where the limit is 0.5." \
        $fingers [expr {$legs * $leg * 1e6}] $gain [dict get $where process] [dict get $where vdd] \
        [dict get $where temp]]

    # First stage, gain stage and inverter, sized against the 40-sample offset run. The pair's and the
    # follower's thresholds refer to the input one to one, and the folding sources' and the mirror's through
    # their gm against the pair's, so those run at inversion coefficients of about 5 and 8 on long channels.
    # The sources' share falls as their length grows: sources of 4 by 2 um gave 4.93 mV in the 40 samples
    # and these of 5 by 4 um 3.32 mV. Sources of 5 by 8 um with a pair of 32 by 2 um gave 1.85 mV, but the
    # schematic's delay at ss, 1.62 V, -40 C was 152 ns, against 79 ns here, and we have not found which
    # node of theirs is slow.
    dict set devices pair [device nfet_01v8 16.0 2 4]
    dict set devices tail [device nfet_01v8 32.0 2 8]
    dict set devices tail_diode [device nfet_01v8 4.0 2 1]
    dict set devices source [device pfet_01v8 5.0 4 8]
    dict set devices source_diode [device pfet_01v8 0.625 4 1]
    dict set devices cascode [device pfet_01v8 16.0 0.5 4]
    # The gain stage runs at the mirror's current density, so that its switching point sits near the
    # mirror's diode voltage, on a shorter channel for less gate on the first stage's output.
    dict set devices mirror_diode [device nfet_01v8 1.0 8 1]
    dict set devices mirror_output [device nfet_01v8 1.0 8 1]
    dict set devices gain [device nfet_01v8 1.0 4 1]
    dict set devices gain_load [device pfet_01v8 5.0 4 8]
    dict set devices inverter_pull_down [device nfet_01v8 0.42 0.5 1]
    dict set devices inverter_pull_up [device pfet_01v8 0.84 0.5 1]

    # Cascode bias: the diode that leaves the most saturation margin to the worse of the folding source and
    # the cascode over the check points, each margin counted past 4 UT. The best diode of the fit's 4 um
    # width leaves 5 mV, and its schematic delay at ss, 1.62 V, -40 C is 62 ns, so narrower ones compete.
    set sizes [dict create devices $devices resistors {}]
    set best {}
    foreach {w l} {1 8 1 4 2 8 2 4 4 8 4 4 4 2} {
        dict set sizes devices cascode_diode [device pfet_01v8 $w $l 1]
        if {[catch {least_fold_margin $table $sizes} least]} continue
        if {$best eq "" || [lindex $least 0] > [lindex $best 0]} {set best [list {*}$least $w $l]}
    }
    if {$best eq ""} {error "no cascode bias diode gives a solution at every check point"}
    lassign $best margin where w l
    dict set devices cascode_diode [device pfet_01v8 $w $l 1]
    lappend notes [format "The cascode bias comes from a pfet_01v8 diode of %g by %g um. It leaves the least\
        saturation margin, %.0f mV past 4 UT, at %s, %s V, %s C." $w $l [expr {1000 * $margin}] \
        [dict get $where process] [dict get $where vdd] [dict get $where temp]]

    # First stage load. With the mirror's fingers at 1 um and four gain legs the hand delay fell as the load
    # grew to 300 um, while the schematic's delay at ss, 1.62 V, -40 C rose from 77 ns at 120 um to 91 ns
    # at 200 um. The hand model misses a slow part of the first stage's settling, so the length comes from
    # those runs.
    set length 120
    set resistors [dict create load [dict create model res_xhigh_po_0p35 w 0.35 l $length units 1]]
    lappend notes [format "The first stage's load is a res_xhigh_po_0p35 of %g um between its output and the\
        mirror's diode, which sets its gain to gm R/2 and keeps its output linear at the idle 10 LSB." $length]
    lappend notes "This first stage departs from the architecture, which names an nMOS cascode mirror: the\
        bottom mirror has no cascode and the load resistor sets the gain, and the followers take 0.75 uA each\
        where the architecture gives 0.5 uA. A review of the change is in design review rows 29 to 32."

    set currents [dict create \
        followers [expr {2 * $legs * $leg}] \
        bias_legs [expr {4 * $leg}] \
        first_stage [expr {2 * 8 * $leg}] \
        gain_stage [expr {8 * $leg}]]
    set sizes [dict create devices $devices resistors $resistors currents $currents]
    set total [expr {[tcl::mathop::+ {*}[dict values $currents]] * 1e6}]
    lappend notes [format "Every bias is a ptat leg of the reference. A ptat current over UT keeps gm near\
        kappa over R, so the followers' lag and the first stage's gain, a ratio of res_xhigh_po resistances,\
        hold over temperature, and the followers run deepest in subthreshold at -40 C, where their compliance\
        is least. The comparator draws %.2f uA at tt, 27 C, of which the followers take %.2f uA." \
        $total [expr {[dict get $currents followers] * 1e6}]]
    lappend notes {*}[checked_notes $table $sizes]
    dict set sizes notes $notes
    return $sizes
}

# The longest hand delay over the check points, and where.
proc sizing::comparator::slowest {table sizes} {
    set rows {}
    foreach point [sizing::points] {
        lappend rows [list [dict get [delay $table $sizes $point] total] $point]
    }
    return [extreme greatest $rows]
}

# Sentences on the pair's offset, the tail's voltage and the delay at the check points.
proc sizing::comparator::checked_notes {table sizes} {
    variable input_low
    variable delay_budget
    variable delay_row
    set notes [offset_notes $table $sizes [sizing::tt]]
    set rows {}
    foreach point [sizing::points] {
        set out [follower_output $table $sizes $point $input_low [follower_bias $table $sizes $point]]
        lappend rows [list [dict get [first_stage $table $sizes $point $out] tail] $point]
    }
    lassign [extreme least $rows] tail where
    lappend notes [format "The least tail voltage, with both inputs at 28 mV, is %.0f mV at %s, %s V, %s C." \
        [expr {1000 * $tail}] [dict get $where process] [dict get $where vdd] [dict get $where temp]]
    lassign [slowest $table $sizes] delay where
    lappend notes [format "The hand delay at 1 LSB overdrive is longest at %s, %s V, %s C, with %.0f ns against\
        the %.0f ns budget and the %.0f ns row." [dict get $where process] [dict get $where vdd] \
        [dict get $where temp] [expr {1e9 * $delay}] [expr {1e9 * $delay_budget}] [expr {1e9 * $delay_row}]]
    return $notes
}

# Offset

# Threshold sigma of one device of NAME in V: the kit's per-finger sigma over the root of its fingers.
proc sizing::comparator::device_sigma {sizes name} {
    set device [dict get $sizes devices $name]
    set fingers [dict get $device fingers]
    set finger [mismatch::finger_sigma_vt [mismatch::kit_folder] [dict get $device model] \
        [expr {[dict get $device w] / $fingers}] [dict get $device l]]
    return [expr {$finger / sqrt($fingers)}]
}

# Slope of one device's current in one of its terminals (gate, source or drain) at the given voltages.
proc sizing::comparator::conductance {table sizes point name terminal vg vs vd} {
    set function [list [namespace current]::terminal_current $table $sizes $point $name $terminal $vg $vs $vd]
    return [expr {abs([slope $function [dict get [list gate $vg source $vs drain $vd] $terminal]])}]
}

proc sizing::comparator::terminal_current {table sizes point name terminal vg vs vd v} {
    switch -- $terminal {
        gate {set vg $v}
        source {set vs $v}
        drain {set vd $v}
    }
    return [current $table $sizes $name $point $vg $vs $vd]
}

# Input-referred offset sigma with both inputs at the middle of the range, as the 40-sample run has them.
# Each matched device's threshold sigma is referred to the input through its gm against the pair's and the
# followers' gain. Every matched device is counted twice, once for each side. The tail, the bias diodes and
# the load resistor, which carries no current at balance, add nothing to first order, and the gain stage's
# share is divided by the first stage's gain of about ten and left out.
proc sizing::comparator::offset {table sizes point} {
    variable input_middle
    set vdd [dict get $point vdd]
    set bias [follower_bias $table $sizes $point]
    set out [follower_output $table $sizes $point $input_middle $bias]
    set gain [follower_gain $table $sizes $point $input_middle $bias]
    set stage [first_stage $table $sizes $point $out]
    dict with stage {}
    set follower_gm [conductance $table $sizes $point follower gate $input_middle $out 0.0]
    set bias_gm [conductance $table $sizes $point follower_bias gate $bias $vdd $out]
    set pair_gm [conductance $table $sizes $point pair gate $out $tail $fold]
    set source_gm [conductance $table $sizes $point source gate $source_bias $vdd $fold]
    set cascode_gm [conductance $table $sizes $point cascode gate $cascode_bias $fold $first]
    set cascode_gms [conductance $table $sizes $point cascode source $cascode_bias $fold $first]
    set fold_conductance [expr {[conductance $table $sizes $point source drain $source_bias $vdd $fold] + \
        [conductance $table $sizes $point pair drain $out $tail $fold]}]
    set mirror_gm [conductance $table $sizes $point mirror_diode gate $first 0.0 $first]
    set output_gm [conductance $table $sizes $point mirror_output gate $first 0.0 $first]
    # a cascode's threshold moves the folding node, and the current follows through the node's conductance
    set cascode_share [expr {$cascode_gm * $fold_conductance / ($cascode_gms + $fold_conductance)}]
    set pair_referred [expr {$pair_gm * $gain}]
    set ratios [dict create \
        follower 1.0 \
        follower_bias [expr {$bias_gm / $follower_gm}] \
        pair [expr {1.0 / $gain}] \
        source [expr {$source_gm / $pair_referred}] \
        cascode [expr {$cascode_share / $pair_referred}] \
        mirror_diode [expr {$mirror_gm / $pair_referred}] \
        mirror_output [expr {$output_gm / $pair_referred}]]
    set terms [dict create]
    set sum 0.0
    dict for {name ratio} $ratios {
        set sigma [device_sigma $sizes $name]
        set referred [expr {$ratio * $sigma}]
        dict set terms $name [dict create sigma $sigma ratio $ratio referred $referred]
        # the mirror's two devices are already one of each side
        set count [expr {[string match mirror_* $name] ? 1 : 2}]
        set sum [expr {$sum + $count * $referred ** 2}]
    }
    return [dict create total [expr {sqrt($sum)}] terms $terms follower_gain $gain]
}

# The offset's terms as sentences for the report, each device's share counted over both sides.
proc sizing::comparator::offset_notes {table sizes point} {
    variable offset_budget
    set estimate [offset $table $sizes $point]
    set parts {}
    dict for {name term} [dict get $estimate terms] {
        set count [expr {[string match mirror_* $name] ? 1 : 2}]
        lappend parts [format "%s %.2f mV (%.2f mV a device times %.2f)" [string map {_ " "} $name] \
            [expr {1e3 * sqrt($count) * [dict get $term referred]}] [expr {1e3 * [dict get $term sigma]}] \
            [dict get $term ratio]]
    }
    return [list [format "The hand offset sigma at the input, with both inputs at 150 mV at %s, is %.2f mV\
        against the %.0f mV budget. Its shares are %s." [sizing::point_name $point] \
        [expr {1e3 * [dict get $estimate total]}] [expr {1e3 * $offset_budget}] [join $parts ", "]]]
}

# Prediction

proc sizing::comparator::predict {table sizes point} {
    variable input_low
    variable input_high
    set vdd [dict get $point vdd]
    set bias [follower_bias $table $sizes $point]
    set result [dict create follower_bias_voltage $bias]
    foreach level {low high} input [list $input_low $input_high] {
        set out [follower_output $table $sizes $point $input $bias]
        dict set result follower_output_$level $out
        dict set result follower_current_$level [current $table $sizes follower_bias $point $bias $vdd $out]
        set stage [first_stage $table $sizes $point $out]
        dict set result tail_voltage_$level [dict get $stage tail]
        dict set result tail_current_$level [dict get $stage tail_current]
        if {$level eq "low"} {
            foreach {name key} {tail_bias_voltage tail_bias source_bias_voltage source_bias
                    cascode_bias_voltage cascode_bias fold_voltage fold source_current source_current
                    cascode_current branch first_stage_voltage first} {
                dict set result $name [dict get $stage $key]
            }
            set source_bias [dict get $stage source_bias]
        }
    }
    dict set result follower_gain [follower_gain $table $sizes $point $input_high $bias]
    dict set result delay [dict get [delay $table $sizes $point] total]
    set switching [switching $table $sizes $point $source_bias]
    foreach {name key} {gain_switching_point gain inverter_switching_point inverter gain_current gain_current
            inverter_current inverter_current} {
        dict set result $name [dict get $switching $key]
    }
    return $result
}

# Check deck

# One instance per finger, as the generators draw them, named NAME_1 and on.
proc sizing::comparator::instances {sizes name instance nodes} {
    set device [dict get $sizes devices $name]
    set fingers [dict get $device fingers]
    set w [expr {[dict get $device w] / $fingers}]
    set lines {}
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        lappend lines [format "x%s_%d %s sky130_fd_pr__%s w=%g l=%g" $instance $finger $nodes \
            [dict get $device model] $w [dict get $device l]]
    }
    return $lines
}

# Sum of the drain currents of one device's fingers, for the control lines.
proc sizing::comparator::device_current {sizes name instance} {
    set device [dict get $sizes devices $name]
    set model [dict get $device model]
    set terms {}
    for {set finger 1} {$finger <= [dict get $device fingers]} {incr finger} {
        lappend terms "abs(@m.x${instance}_$finger.msky130_fd_pr__$model\[id\])"
    }
    return [join $terms " + "]
}

# A reference leg as an ideal source that follows the ptat law of sizing::laws: UT over the resistance,
# with the library's temperature coefficient and the resistor corner of the included models.
proc sizing::comparator::leg_source {name from to} {
    variable leg
    set ratio "(1 - 1.47e-3 * (temper - 27) + 2.7e-6 * (temper - 27)^2)"
    return "b$name $from $to i = $leg * (temper + 273.15) / 300.15 / ($ratio * {sw_sky130_fd_pr__res_xhigh_po_rs / 2000})"
}

# The DC search for the input at which CMP crosses VDD/2, with the ramp at the middle of the range: a sweep
# over SPAN either side in 1 mV steps, then 1 mV either side of its crossing in 20 uV steps. One fine sweep
# over 50 mV takes a minute in ngspice.
proc sizing::comparator::threshold_search {span {saved ""}} {
    variable input_middle
    return [list "alter vramp $input_middle" "save v(in) v(first) v(second) v(cmp) v(vdd) $saved" \
        "dc vin [expr {$input_middle - $span}] [expr {$input_middle + $span}] 1e-3" \
        "let above_half = v(cmp) - v(vdd) / 2" \
        "meas dc coarse find v(in) when above_half=0" \
        "let search_low = coarse - 1e-3" "let search_high = coarse + 1e-3" \
        "dc vin \$&search_low \$&search_high 2e-5" \
        "let above_half = v(cmp) - v(vdd) / 2" \
        "meas dc threshold find v(in) when above_half=0"]
}

proc sizing::comparator::deck {sizes} {
    variable input_low
    variable input_high
    variable input_middle
    variable gain_step
    variable lsb
    variable output_load
    variable step_time
    # vstep is zero but in the transient, where it steps the input from 10 LSB above its level to 1 LSB below
    set idle [expr {10 * $lsb}]
    set past [expr {-$lsb}]
    set step_end [expr {$step_time + 0.1e-9}]
    set lines [list "* comparator check: followers, folded first stage, gain stage and inverter" \
        "vsupply vdd 0 1.8" "vin in_level 0 $input_low" "vramp ramp 0 $input_low" \
        "vstep in in_level dc 0 pwl(0 $idle $step_time $idle $step_end $past)" "cflop cmp 0 $output_load"]

    lappend lines {*}[instances $sizes follower follower_a "0 in out_a vdd"]
    lappend lines {*}[instances $sizes follower follower_b "0 ramp out_b vdd"]
    lappend lines {*}[instances $sizes follower_bias follower_bias_a "out_a follower_bias vdd vdd"]
    lappend lines {*}[instances $sizes follower_bias follower_bias_b "out_b follower_bias vdd vdd"]
    lappend lines {*}[instances $sizes follower_bias_diode follower_bias_diode "follower_bias follower_bias vdd vdd"]
    lappend lines [leg_source follower_leg follower_bias 0]

    lappend lines {*}[instances $sizes pair pair_a "fold_a out_a tail 0"]
    lappend lines {*}[instances $sizes pair pair_b "fold_b out_b tail 0"]
    lappend lines {*}[instances $sizes tail tail "tail tail_bias 0 0"]
    lappend lines {*}[instances $sizes tail_diode tail_diode "tail_bias tail_bias 0 0"]
    lappend lines [leg_source tail_leg vdd tail_bias]

    lappend lines {*}[instances $sizes source source_a "fold_a source_bias vdd vdd"]
    lappend lines {*}[instances $sizes source source_b "fold_b source_bias vdd vdd"]
    lappend lines {*}[instances $sizes source_diode source_diode "source_bias source_bias vdd vdd"]
    lappend lines [leg_source source_leg source_bias 0]
    lappend lines {*}[instances $sizes cascode cascode_a "first cascode_bias fold_a vdd"]
    lappend lines {*}[instances $sizes cascode cascode_b "mirror cascode_bias fold_b vdd"]
    lappend lines {*}[instances $sizes cascode_diode cascode_diode "cascode_bias cascode_bias vdd vdd"]
    lappend lines [leg_source cascode_leg cascode_bias 0]
    lappend lines {*}[instances $sizes mirror_diode mirror_diode "mirror mirror 0 0"]
    lappend lines {*}[instances $sizes mirror_output mirror_output "first mirror 0 0"]
    set resistor [dict get $sizes resistors load]
    lappend lines [format "xload first mirror 0 sky130_fd_pr__%s l=%g" [dict get $resistor model] \
        [dict get $resistor l]]

    lappend lines {*}[instances $sizes gain gain "second first 0 0"]
    lappend lines {*}[instances $sizes gain_load gain_load "second source_bias vdd vdd"]
    lappend lines {*}[instances $sizes inverter_pull_down inverter_pull_down "cmp second 0 0"]
    lappend lines {*}[instances $sizes inverter_pull_up inverter_pull_up "cmp second vdd vdd"]

    set measure {}
    foreach level {low high} input [list $input_low $input_high] {
        lappend measure "alter vin $input" "alter vramp $input" "op"
        foreach {name expression} [list \
                follower_output_$level "v(out_a)" \
                follower_current_$level [device_current $sizes follower_bias follower_bias_a] \
                tail_voltage_$level "v(tail)" \
                tail_current_$level [device_current $sizes tail tail]] {
            lappend measure "let $name = $expression" "echo CHECK $name \$&$name"
        }
        if {$level eq "low"} {
            foreach {name expression} [list \
                    follower_bias_voltage "v(follower_bias)" \
                    tail_bias_voltage "v(tail_bias)" \
                    source_bias_voltage "v(source_bias)" \
                    cascode_bias_voltage "v(cascode_bias)" \
                    fold_voltage "v(fold_a)" \
                    source_current [device_current $sizes source source_a] \
                    cascode_current [device_current $sizes cascode cascode_a] \
                    first_stage_voltage "v(first)"] {
                lappend measure "let $name = $expression" "echo CHECK $name \$&$name"
            }
        }
    }

    # follower gain at the top of the range
    set below [expr {$input_high - $gain_step}]
    set above [expr {$input_high + $gain_step}]
    lappend measure "alter vramp $input_high" "dc vin $below $above $gain_step" \
        "let follower_gain = (v(out_a)\[2\] - v(out_a)\[0\]) / [expr {2 * $gain_step}]" \
        "echo CHECK follower_gain \$&follower_gain"

    # switching points: the input swept through the threshold with the ramp at the middle of the range
    set gain_current [device_current $sizes gain_load gain_load]
    set inverter_current [device_current $sizes inverter_pull_down inverter_pull_down]
    set saved [regexp -all -inline {@m[^ )]*\]} "$gain_current $inverter_current"]
    lappend measure {*}[threshold_search 0.01 [join $saved]] \
        "let gain_current_sweep = $gain_current" "let inverter_current_sweep = $inverter_current" \
        "meas dc gain_switching_point find v(first) when above_half=0" \
        "meas dc inverter_switching_point find v(second) when above_half=0" \
        "meas dc gain_current find gain_current_sweep when above_half=0" \
        "meas dc inverter_current find inverter_current_sweep when above_half=0"
    foreach name {gain_switching_point inverter_switching_point gain_current inverter_current} {
        lappend measure "echo CHECK $name \$&$name"
    }

    # delay at 1 LSB overdrive, from the middle of the step to CMP crossing VDD/2
    set middle [expr {$step_time + 0.05e-9}]
    lappend measure "alter vin \$&threshold" "tran 0.1n [expr {$step_time + 500e-9}]" \
        "let above_half = v(cmp) - v(vdd) / 2" "meas tran crossing when above_half=0 rise=1 from=$step_time" \
        "let delay = crossing - $middle" "echo CHECK delay \$&delay"
    # the next point's operating points save every node again
    lappend measure "delete all"
    return [dict create netlist [join $lines \n] measure $measure]
}

# Mismatch samples

# One mismatch sample of the check deck at tt, 1.8 V, 27 C, with signoff's run header and the seed as its
# sample number. The search spans 50 mV either side, five times the check deck's, to hold the widest sample.
proc sizing::comparator::sample_deck {kit sizes seed} {
    variable sample_span
    set deck [deck $sizes]
    set models [mismatch::run_header $kit tt nom nom]
    set models [lreplace $models 0 0 ".param MC_MM_SWITCH=1"]
    set lines [list "* comparator offset, mismatch sample $seed" {*}$models ".option seed=$seed" \
        [dict get $deck netlist] ".control" "option temp=27" "alter vsupply 1.8" \
        {*}[threshold_search $sample_span] "echo SAMPLE $seed threshold \$&threshold" ".endc" ".end"]
    return [join $lines \n]
}

proc sizing::comparator::parse_sample {text seed} {
    mismatch::check_log $text
    set found [regexp -all -inline -line {^SAMPLE (\S+) threshold (.*)$} $text]
    if {[llength $found] != 3} {
        error "sample $seed: ngspice printed [expr {[llength $found] / 3}] threshold lines, not one"
    }
    lassign $found - printed value
    if {$printed ne $seed} {error "sample $seed: the log is of sample $printed"}
    return [mismatch::decimal [string trim $value] "sample $seed: the threshold"]
}

# Offsets at the input of samples 1 to COUNT, each from its own folder under WORK.
proc sizing::comparator::offset_samples {work sizes count} {
    variable input_middle
    set kit [mismatch::kit_folder]
    set offsets {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set text [mismatch::run_ngspice [file join $work sample_$seed] run [sample_deck $kit $sizes $seed]]
        lappend offsets [expr {[parse_sample $text $seed] - $input_middle}]
    }
    return $offsets
}

# Mean and sample standard deviation, over n - 1.
proc sizing::comparator::spread {values} {
    set count [llength $values]
    if {$count < 2} {error "a spread needs two values or more, not $count"}
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# The hand offset at tt, 1.8 V, 27 C set beside the sigma of the mismatch samples. Returns 1 when the
# samples' sigma is above the specification's limit.
proc sizing::comparator::offset_report {table sizes work} {
    variable sample_count
    variable offset_budget
    variable offset_limit
    set point [sizing::tt]
    puts [join [offset_notes $table $sizes $point] \n]
    set hand [dict get [offset $table $sizes $point] total]
    set offsets [offset_samples $work $sizes $sample_count]
    set seed 0
    foreach offset $offsets {
        puts [format "sample %2d offset %7.3f mV" [incr seed] [expr {1e3 * $offset}]]
    }
    lassign [spread $offsets] mean sigma
    puts [format "%d samples at tt, 1.8 V, 27 C: mean %.3f mV, sigma %.3f mV, hand %.3f mV, ratio %.2f,\
        against the %.0f mV budget and the %.0f mV limit" $sample_count [expr {1e3 * $mean}] [expr {1e3 * $sigma}] \
        [expr {1e3 * $hand}] [expr {$sigma / $hand}] [expr {1e3 * $offset_budget}] [expr {1e3 * $offset_limit}]]
    return [over_limit $sigma]
}

proc sizing::comparator::over_limit {sigma} {
    variable offset_limit
    if {!($sigma > 0)} {error "an offset sigma must be positive, not '$sigma'"}
    return [expr {$sigma > $offset_limit}]
}

# Delay at 1 LSB overdrive

proc sizing::comparator::gate_capacitance {sizes name} {
    variable oxide
    set device [dict get $sizes devices $name]
    return [expr {[dict get $oxide [dict get $device model]] * [dict get $device w] * [dict get $device l]}]
}

# Overlap and junction sidewall of one drain or source edge of a device.
proc sizing::comparator::edge_capacitance {sizes name} {
    variable overlap
    variable sidewall
    set device [dict get $sizes devices $name]
    set model [dict get $device model]
    return [expr {([dict get $overlap $model] + [dict get $sidewall $model]) * [dict get $device w]}]
}

proc sizing::comparator::load_resistance {sizes point} {
    variable sheet
    variable resistor_corners
    set resistor [dict get $sizes resistors load]
    set squares [expr {[dict get $resistor units] * [dict get $resistor l] / [dict get $resistor w]}]
    return [expr {$sheet * $squares * [dict get $resistor_corners [dict get $point res]] * \
        [sizing::laws::resistance_ratio [dict get $point temp]]}]
}

# Slope of a command prefix's value in V, by a central difference of 0.1 mV.
proc sizing::comparator::slope {function v} {
    set step 1e-4
    return [expr {([{*}$function [expr {$v + $step}]] - [{*}$function [expr {$v - $step}]]) / (2 * $step)}]
}

proc sizing::comparator::gain_stage_error {table sizes point source_bias first second} {
    return [gain_error $table $sizes $point $source_bias $second $first]
}

proc sizing::comparator::inverter_output_error {table sizes point input output} {
    set vdd [dict get $point vdd]
    set down [current $table $sizes inverter_pull_down $point $input 0.0 $output]
    set up [current $table $sizes inverter_pull_up $point $input $vdd $output]
    return [expr {$up - $down}]
}

# Time constants of the follower's output and the first stage, and the capacitances of the gain stage's and
# the inverter's outputs, at the middle of the range. The follower drives the pair's gate, whose channel
# couples to the bulk through the depletion (1 - kappa of the gate's oxide) in weak inversion. The first
# stage's output resistance is half the load resistor, because the mirror copies the resistor's current
# back into the output. The gain stage's gate counts its overlap twice for the Miller effect of its drain.
proc sizing::comparator::stages {table sizes point} {
    variable input_middle
    set vdd [dict get $point vdd]
    set bias [follower_bias $table $sizes $point]
    set out [follower_output $table $sizes $point $input_middle $bias]
    set conductance [slope [list [namespace current]::follower_error $table $sizes $point $input_middle $bias] $out]
    set pair_kappa [dict get [model_point $table $sizes pair $point] kappa]
    set follower_node [expr {(1 - $pair_kappa) * [gate_capacitance $sizes pair] + \
        2 * [edge_capacitance $sizes pair] + [edge_capacitance $sizes follower] + [edge_capacitance $sizes follower_bias]}]
    set stage [first_stage $table $sizes $point $out]
    set tail [dict get $stage tail]
    set fold [dict get $stage fold]
    set transconductance [slope [list [namespace current]::pair_gate $table $sizes $point $tail $fold] $out]
    set gain_kappa [dict get [model_point $table $sizes gain $point] kappa]
    set first_node [expr {[edge_capacitance $sizes cascode] + [edge_capacitance $sizes mirror_output] + \
        (1 - $gain_kappa) * [gate_capacitance $sizes gain] + 3 * [edge_capacitance $sizes gain]}]
    set resistance [expr {[load_resistance $sizes $point] / 2}]
    set second_node [expr {[edge_capacitance $sizes gain] + [edge_capacitance $sizes gain_load] + \
        [gate_capacitance $sizes inverter_pull_down] + [gate_capacitance $sizes inverter_pull_up] + \
        [edge_capacitance $sizes inverter_pull_down] + [edge_capacitance $sizes inverter_pull_up]}]
    variable output_load
    set output_node [expr {[edge_capacitance $sizes inverter_pull_down] + [edge_capacitance $sizes inverter_pull_up] + \
        $output_load}]
    return [dict create follower_gain [follower_gain $table $sizes $point $input_middle $bias] \
        follower_time [expr {$follower_node / $conductance}] follower_node $follower_node \
        first_gain [expr {$transconductance * $resistance}] first_time [expr {$resistance * $first_node}] \
        first_node $first_node second_node $second_node output_node $output_node \
        source_bias [dict get $stage source_bias]]
}

proc sizing::comparator::pair_gate {table sizes point tail fold gate} {
    return [current $table $sizes pair $point $gate $tail $fold]
}

# Step response of the follower and first stage together: two real poles, from 1 at t = 0 to 0.
proc sizing::comparator::decay {time follower first} {
    if {abs($follower - $first) < 1e-3 * $first} {
        set follower [expr {1.001 * $first}]
    }
    return [expr {($follower * exp(-$time / $follower) - $first * exp(-$time / $first)) / ($follower - $first)}]
}

# Delay from a step of the divided input from 10 LSB on the idle side to 1 LSB past the threshold until CMP
# crosses VDD/2. The followers and the first stage are linear with two poles, and the gain stage and the
# inverter charge their outputs with the EKV currents, by forward Euler in steps of 0.1 ns.
proc sizing::comparator::delay {table sizes point} {
    variable lsb
    set vdd [dict get $point vdd]
    set half [expr {$vdd / 2}]
    set stages [stages $table $sizes $point]
    dict with stages {}
    set switching [switching $table $sizes $point $source_bias]
    set threshold [dict get $switching gain]
    set inverter [dict get $switching inverter]
    set overdrive [expr {$follower_gain * $first_gain * $lsb}]
    set idle [expr {10 * $overdrive}]
    set start [expr {$threshold - $idle}]
    set second [solve [list [namespace current]::gain_stage_error $table $sizes $point $source_bias $start] \
        0.0 $vdd "the gain stage's output at idle"]
    set output [solve [list [namespace current]::inverter_output_error $table $sizes $point $second] \
        0.0 $vdd "the inverter's output at idle"]
    if {$output > $half} {error "CMP is high before the step at [dict get $point process]"}
    set step 1e-10
    set crossed_first {}
    set crossed_second {}
    for {set time 0.0} {$time < 1e-6} {set time [expr {$time + $step}]} {
        set first [expr {$threshold + $overdrive - ($idle + $overdrive) * [decay $time $follower_time $first_time]}]
        if {$crossed_first eq "" && $first >= $threshold} {set crossed_first $time}
        set down [current $table $sizes gain $point $first 0.0 $second]
        set up [current $table $sizes gain_load $point $source_bias $vdd $second]
        set second [expr {min(max($second + $step * ($up - $down) / $second_node, 0.0), $vdd)}]
        if {$crossed_second eq "" && $second <= $inverter} {set crossed_second $time}
        set pull_up [current $table $sizes inverter_pull_up $point $second $vdd $output]
        set pull_down [current $table $sizes inverter_pull_down $point $second 0.0 $output]
        set output [expr {min(max($output + $step * ($pull_up - $pull_down) / $output_node, 0.0), $vdd)}]
        if {$output >= $half} {
            return [dict create total $time first $crossed_first second $crossed_second \
                follower_time $follower_time first_time $first_time first_gain $first_gain \
                follower_node $follower_node first_node $first_node second_node $second_node \
                output_node $output_node]
        }
    }
    error "CMP does not cross VDD/2 within 1 us at [dict get $point process], [dict get $point vdd] V,\
        [dict get $point temp] C"
}
