# Matched pairs of two devices A and B in one interdigitated row or two cross-coupled rows, with dummies and a
# guard ring.

namespace eval tunrung::pair {}

# What names the parameters in messages, such as the parameter file's path; by default the cell.
proc tunrung::pair::plan {parameters {what ""}} {
    set what [tunrung::params::subject $what $parameters pair]
    set p [tunrung::params::check $what $parameters {
        {generator name -}
        {cell name -}
        {device device -}
        {w width -}
        {l gate_length -}
        {fingers count -}
        {shared name -}
        {rows count 1}
        {dummies count 1 1}
        {tap_pitch tap_pitch 1.0}
    }]
    dict with p {}
    if {$generator ne "pair"} {
        error "$what: the key 'generator' is '$generator', not 'pair'"
    }
    set kind [tunrung::rules::device $device]
    if {$fingers < 4 || $fingers % 4} {
        error "$what: the key 'fingers' ($fingers) must be a multiple of 4, two finger pairs of each device\
               in one row or one pair in each of two rows"
    }
    if {$shared ni {source drain}} {
        error "$what: the key 'shared' must be 'source' or 'drain', not '$shared'"
    }
    if {$rows != 1 && $rows != 2} {
        error "$what: the key 'rows' must be 1 or 2, not '$rows'"
    }
    tunrung::params::check_row_fingers $what [expr {2 * $fingers / $rows + 2 * $dummies}]
    set rail [dict get $kind rail]

    # the common net lies outside each finger pair, the device's own net between its two gates
    if {$shared eq "source"} {
        set common S
        set private [dict create A DA B DB]
        set ports [list DA DB GA GB S $rail]
        set pins [dict create A {DA GA S} B {DB GB S}]
    } else {
        set common D
        set private [dict create A SA B SB]
        set ports [list SA SB GA GB D $rail]
        set pins [dict create A {D GA SA} B {D GB SB}]
    }
    dict set pins dummy [list $rail $rail $rail]
    if {$rows == 1} {
        set orders [list [tunrung::fingers::palindrome $what [dict create A [expr {$fingers / 2}] \
            B [expr {$fingers / 2}]]]]
    } else {
        set orders [tunrung::rows::two_rows $what [dict create A [expr {$fingers / 4}] B [expr {$fingers / 4}]]]
    }

    namespace upvar ::tunrung::rules poly_endcap endcap poly_spacing poly_spacing licon licon \
        poly_enclosure poly_enclosure bus_height bus_height bus_spacing bus_spacing
    # A's gates join a bar below the row and B's a bar above it, each a poly spacing past the other's gate ends
    set offset [expr {$endcap + $poly_spacing}]
    set bar_height [expr {$licon + 2 * ($poly_enclosure + 15)}]
    set clear [expr {$offset + $bar_height + 300}]

    # buses of the first row, GA and the shared net below it, the others above it
    # (two rows share the buses above, and the second row has a GB bus of its own next to it)
    set above [list GB [dict get $private A] [dict get $private B] $rail]
    if {$rows == 2} {lappend above GB}
    set buses {}
    set k 0
    foreach net [list GA $common] {
        set top [expr {-$clear - $k * ($bus_height + $bus_spacing)}]
        lappend buses [list $net [expr {$top - $bus_height}] $top]
        incr k
    }
    set k 0
    foreach net $above {
        set bottom [expr {$w + $clear + $k * ($bus_height + $bus_spacing)}]
        lappend buses [list $net $bottom [expr {$bottom + $bus_height}]]
        incr k
    }
    set twice [expr {$w + $clear + [lindex $buses end 2]}]
    set first_row [dict create]
    foreach bus $buses {
        lassign $bus net bottom top
        if {![dict exists $first_row $net]} {dict set first_row $net [list $bottom $top]}
    }
    if {$rows == 2} {
        # the second row's own buses outside it, the mirror images of the first row's below
        foreach net [list GA $common] {
            lassign [dict get $first_row $net] bottom top
            lappend buses [list $net [expr {$twice - $top}] [expr {$twice - $bottom}]]
        }
    }

    set bars [list \
        [dict create owners A side below offset $offset contact_nets [list [dict get $private A]] net GA] \
        [dict create owners B side above offset $offset contact_nets [list $common] net GB]]
    # Taps stand in the rows where the ring does not reach their diffusion (LU.2, LU.3); the rows are planned
    # again with each larger set until every stripe is reached.
    set taps {}
    while {1} {
        set shapes {}
        set placed {}
        set frames {}
        set row_number 0
        foreach order $orders {
            set local $first_row
            if {$row_number == 1} {
                # the last bus of each net seen from the mirrored frame
                foreach bus $buses {
                    lassign $bus net bottom top
                    dict set local $net [list [expr {$twice - $top}] [expr {$twice - $bottom}]]
                }
            }
            set layout [tunrung::rows::layout $order $dummies $rail $common $private 1 $taps]
            set gates [dict get $layout gates]
            set aligned [expr {$rows == 2 ? [tunrung::rows::dummy_taps $gates $taps] : {}}]
            set row [tunrung::rows::row $device $w $l $gates [dict get $layout breaks] \
                [dict get $layout stripes] $local $bars [dict get $layout taps] $rail $aligned]
            set y [expr {$w / 2.0}]
            set gate_x [dict get $row gate_x]
            if {$row_number == 0} {
                lappend shapes {*}[dict get $row shapes]
                lappend frames [dict create x 0 y1 0 y2 $w]
                set spec [dict create device $device w $w l $l gates $gates breaks [dict get $layout breaks] \
                    preferred [dict get $layout preferred] align [expr {$rows == 2}]]
            } else {
                # One finger pitch to the right: unshifted, a stripe of A's own net in one row and one of B's in
                # the other would share an x and overlap on li between their buses.
                set pitch [dict get $row pitch]
                lappend shapes {*}[tunrung::draw::move [tunrung::draw::flip [dict get $row shapes] $twice] \
                    $pitch 0]
                set gate_x [lmap x $gate_x {expr {$x + $pitch}}]
                set y [expr {$twice - $y}]
                lappend frames [dict create x $pitch y1 [expr {$twice - $w}] y2 $twice]
            }
            lappend placed [list $gates $gate_x $y]
            incr row_number
        }

        set joins [expr {$rows == 2 ? [dict create GA left GB left $common right] : {}}]
        set finished [tunrung::rows::finish $device $tap_pitch $shapes $buses $joins $ports]
        set more [tunrung::rows::latchup_taps $what $spec $frames [dict get $finished ring centre_line] $taps]
        if {[llength $more] == [llength $taps]} break
        set taps $more
    }
    set plan [tunrung::rows::plan pair $cell $kind $w $l $tap_pitch $parameters $finished $placed $pins $ports]
    # the places of the taps in each row, as gate indices (see tunrung::fingers::row)
    dict set plan taps $taps
    return $plan
}
