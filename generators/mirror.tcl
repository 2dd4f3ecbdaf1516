# Common-centroid current mirrors in one row or two cross-coupled rows, with dummies and a guard ring.

namespace eval tunrung::mirror {}

# What names the parameters in messages, such as the parameter file's path; by default the cell.
proc tunrung::mirror::plan {parameters {what ""}} {
    set what [tunrung::params::subject $what $parameters mirror]
    set p [tunrung::params::check $what $parameters {
        {generator name -}
        {cell name -}
        {device device -}
        {w width -}
        {l gate_length -}
        {fingers counts -}
        {dummies count 1 1}
        {tap_pitch tap_pitch 1.0}
        {rows count 1}
        {gates text {}}
    }]
    dict with p {}
    if {$generator ne "mirror"} {
        error "$what: the key 'generator' is '$generator', not 'mirror'"
    }
    set kind [tunrung::rules::device $device]
    set rail [dict get $kind rail]
    if {[dict size $fingers] < 2} {
        error "$what: the key 'fingers' must name at least two devices with their finger counts"
    }
    set pairs [dict create]
    dict for {net count} $fingers {
        tunrung::params::check_reserved $what fingers $net [list $rail] "the rail $rail"
        if {[string equal -nocase $net dummy]} {
            error "$what: the key 'fingers' names a device '$net', which is kept for the dummies"
        }
        if {$count < 2 || $count % 2} {
            error "$what: the key 'fingers' gives $net '$count' fingers, not an even count of at least 2"
        }
        dict set pairs $net [expr {$count / 2}]
    }
    if {$rows != 1 && $rows != 2} {
        error "$what: the key 'rows' must be 1 or 2, not '$rows'"
    }
    tunrung::params::check_row_fingers $what \
        [expr {[tcl::mathop::+ {*}[dict values $fingers]] / $rows + 2 * $dummies}]
    set input [lindex [dict keys $fingers] 0]
    lassign [gates $what $gates $fingers $input $rail $l] gated gate_net
    if {$rows == 1} {
        set orders [list [tunrung::fingers::palindrome $what $pairs]]
    } else {
        set per_row [dict create]
        dict for {net count} $pairs {
            if {$count % 2} {
                error "$what: the key 'fingers' gives [dict get $fingers $net] fingers to $net, which two rows\
                       of finger pairs cannot split; two rows need a multiple of 4"
            }
            dict set per_row $net [expr {$count / 2}]
        }
        set orders [tunrung::rows::two_rows $what $per_row]
    }

    namespace upvar ::tunrung::rules licon licon poly_enclosure poly_enclosure polycontact_to_diff pc_to_diff \
        poly_endcap endcap poly_spacing poly_spacing bus_height bus_height bus_spacing bus_spacing
    set c [expr {$licon / 2}]

    # buses above the first row: the input first, the rail last, and for two rows the input again
    set nets [list $input]
    foreach net [dict keys $fingers] {
        if {$net ne $input} {lappend nets $net}
    }
    lappend nets $rail
    set stack $nets
    if {$rows == 2} {lappend stack $input}
    set dummy_contact_y [expr {$w + $pc_to_diff + $c + $poly_enclosure}]
    set first_bus [expr {$dummy_contact_y + $c + $poly_enclosure + 300}]
    set input_offset [expr {max($endcap, 200)}]
    set port_order $nets
    if {$gated ne ""} {
        # The gated device's bar lies between the row and the buses, a poly spacing past the other gates' ends,
        # and the input's bar moves as far below the row, since it passes under the gated fingers' ends.
        set bar_offset [expr {$endcap + $poly_spacing}]
        set bar_height [expr {$licon + 2 * ($poly_enclosure + 15)}]
        set input_offset $bar_offset
        set first_bus [expr {max($first_bus, $w + $bar_offset + $bar_height + 300)}]
        set port_order [linsert $nets end-1 $gate_net]
    }
    set buses {}
    set k 0
    foreach net $stack {
        set bottom [expr {$first_bus + $k * ($bus_height + $bus_spacing)}]
        lappend buses [list $net $bottom [expr {$bottom + $bus_height}]]
        incr k
    }
    # the second row is the first one's mirror image about the middle of the buses
    set twice [expr {$first_bus + [lindex $buses end 2]}]
    if {$gated ne ""} {
        # the gate net's bus lies beyond the input's bar, below the first row and above the second
        set top [expr {-$input_offset - $bar_height - 300}]
        lappend buses [list $gate_net [expr {$top - $bus_height}] $top]
        if {$rows == 2} {
            lappend buses [list $gate_net [expr {$twice - $top}] [expr {$twice - $top + $bus_height}]]
        }
    }

    set private [dict create]
    foreach net $nets {dict set private $net $net}
    # Taps stand in the rows where the ring does not reach their diffusion (LU.2, LU.3); the rows are planned
    # again with each larger set until every stripe is reached.
    set taps {}
    while {1} {
        set shapes {}
        set rows_placed {}
        set frames {}
        set row_number 0
        foreach order $orders {
            set local [dict create]
            foreach bus $buses {
                lassign $bus net bottom top
                if {$row_number == 0 && ![dict exists $local $net]} {
                    dict set local $net [list $bottom $top]
                } elseif {$row_number == 1} {
                    dict set local $net [list [expr {$twice - $top}] [expr {$twice - $bottom}]]
                }
            }
            set layout [tunrung::rows::layout $order $dummies $rail $rail $private 0 $taps]
            set row_gates [dict get $layout gates]
            set stripes [dict get $layout stripes]
            set owners [lsearch -all -inline -exact -not [dict keys $fingers] $gated]
            set bars [list [dict create owners $owners side below offset $input_offset \
                stripe [lsearch $stripes $input] net $input]]
            if {$gated ne ""} {
                lappend bars [dict create owners [list $gated] side above offset $bar_offset gate_contact 1 \
                    net $gate_net]
            }
            set row [tunrung::rows::row $device $w $l $row_gates [dict get $layout breaks] $stripes $local $bars \
                [dict get $layout taps] $rail]
            set y [expr {$w / 2.0}]
            if {$row_number == 0} {
                lappend shapes {*}[dict get $row shapes]
                lappend frames [dict create x 0 y1 0 y2 $w]
                set spec [dict create device $device w $w l $l gates $row_gates breaks [dict get $layout breaks] \
                    preferred [dict get $layout preferred] align 0]
            } else {
                lappend shapes {*}[tunrung::draw::flip [dict get $row shapes] $twice]
                set y [expr {$twice - $y}]
                lappend frames [dict create x 0 y1 [expr {$twice - $w}] y2 $twice]
            }
            lappend rows_placed [list $row_gates [dict get $row gate_x] $y]
            incr row_number
        }

        set joins [expr {$rows == 2 ? [dict create $input left] : {}}]
        if {$rows == 2 && $gated ne ""} {dict set joins $gate_net right}
        set finished [tunrung::rows::finish $device $tap_pitch $shapes $buses $joins $port_order]
        set more [tunrung::rows::latchup_taps $what $spec $frames [dict get $finished ring centre_line] $taps]
        if {[llength $more] == [llength $taps]} break
        set taps $more
    }
    set pins [dict create dummy [list $rail $rail $rail]]
    foreach net [dict keys $fingers] {dict set pins $net [list $net $input $rail]}
    if {$gated ne ""} {dict set pins $gated [list $gated $gate_net $rail]}
    set plan [tunrung::rows::plan mirror $cell $kind $w $l $tap_pitch $parameters $finished $rows_placed $pins \
        $port_order]
    # the places of the taps in each row, as gate indices (see tunrung::fingers::row)
    dict set plan taps $taps
    return $plan
}

# The key 'gates': one device, not the input, whose gates go to a net of their own. Returns the device and
# the net, or two empty names when the key is not given.
proc tunrung::mirror::gates {what gates fingers input rail l} {
    if {$gates eq ""} {return {{} {}}}
    if {[catch {llength $gates} length] || $length != 2} {
        error "$what: the key 'gates' must name one device and its gate net, such as {OUT GATE}, not '$gates'"
    }
    lassign $gates device net
    tunrung::params::name $what gates $device
    tunrung::params::name $what gates $net
    if {![dict exists $fingers $device]} {
        error "$what: the key 'gates' names a device '$device', which the key 'fingers' does not give\
               (it gives [join [dict keys $fingers] {, }])"
    }
    if {$device eq $input} {
        error "$what: the key 'gates' names $input, the input device, whose gates are its drain"
    }
    foreach {names why} [list [list $rail] "the rail $rail" [list $input] "the input device" \
            [dict keys $fingers] "a device of the key 'fingers'" {DUMMY} "kept for the dummies"] {
        foreach name $names {
            if {[string equal -nocase $net $name]} {
                error "$what: the key 'gates' gives $device the gate net $net, which is $why"
            }
        }
    }
    # the gate contact over a middle finger must clear the local interconnect of the stripes on both sides
    namespace upvar ::tunrung::rules licon licon li_enclosure li_enclosure li_spacing li_spacing \
        licon_to_gate to_gate
    set least [expr {2 * ($li_spacing + $licon / 2 + $li_enclosure - $to_gate)}]
    if {$l < $least} {
        error "$what: the key 'gates' needs the key 'l' to be at least [tunrung::params::um $least] um, so that\
               the gate contact of $net over a finger of $device clears the stripes beside it, not\
               [tunrung::params::um $l] um"
    }
    return [list $device $net]
}
