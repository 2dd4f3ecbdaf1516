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
        {tap_pitch length 1.0}
        {rows count 1}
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
        poly_endcap endcap bus_height bus_height bus_spacing bus_spacing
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
    set buses {}
    set k 0
    foreach net $stack {
        set bottom [expr {$first_bus + $k * ($bus_height + $bus_spacing)}]
        lappend buses [list $net $bottom [expr {$bottom + $bus_height}]]
        incr k
    }
    # the second row is the first one's mirror image about the middle of the buses
    set twice [expr {$first_bus + [lindex $buses end 2]}]

    set private [dict create]
    foreach net $nets {dict set private $net $net}
    set shapes {}
    set rows_placed {}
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
        set layout [tunrung::rows::layout $order $dummies $rail $rail $private 0]
        set gates [dict get $layout gates]
        set stripes [dict get $layout stripes]
        set bar [dict create owners [dict keys $fingers] side below offset [expr {max($endcap, 200)}] \
            stripe [lsearch $stripes $input] net $input]
        set row [tunrung::rows::row $device $w $l $gates {} $stripes $local [list $bar]]
        set y [expr {$w / 2.0}]
        if {$row_number == 0} {
            lappend shapes {*}[dict get $row shapes]
        } else {
            lappend shapes {*}[tunrung::draw::flip [dict get $row shapes] $twice]
            set y [expr {$twice - $y}]
        }
        lappend rows_placed [list $gates [dict get $row gate_x] $y]
        incr row_number
    }

    set joins [expr {$rows == 2 ? [dict create $input left] : {}}]
    set finished [tunrung::rows::finish $device $tap_pitch $shapes $buses $joins $nets]
    set pins [dict create dummy [list $rail $rail $rail]]
    foreach net [dict keys $fingers] {dict set pins $net [list $net $input $rail]}
    return [tunrung::rows::plan mirror $cell $kind $w $l $tap_pitch $parameters $finished $rows_placed $pins $nets]
}
