# The mirror law from signoff's figures, A(T) against A0^(T0/T), and A at 27 C against the EKV hand value.

namespace eval mirror_law {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell mirror_1to1_25n_gate
    variable bench [file join $root benches mirror_law.sp]
    variable limits [file join $root signoff primitives.limits.toml]
    variable row mirror_law
    variable ratio_rows {mirror_law_cold -40 mirror_law_room 27 mirror_law_hot 125}
    variable room 27
    variable corners {tt ss ff}
    # The bench prints its own law error, which must agree with the one worked here from the printed ratios.
    # ngspice prints the ratios to seven digits, which moves the law error by about 1e-4 %.
    variable bench_agreement 0.01
    # The hand value exp(kappa V / UT) leaves out the fall of the slope towards moderate inversion, which at
    # the cell's inversion coefficient near 0.01 lowers A by about 2 %, and the fit's own error at tt and
    # 27 C is 3.1 %. A doubled exponent or a swapped sign moves A by a factor of about 1.65, far past 10 %.
    variable hand_tolerance 0.10
    variable inversion_most 0.1
}
source [file join $mirror_law::root design mismatch.tcl]
source [file join $mirror_law::root design ekv.tcl]
namespace eval mirror_law {namespace import ::mismatch::*}
lappend auto_path [file join $mirror_law::root generators]
package require tunrung

# The law

proc mirror_law::kelvin {temp} {
    return [expr {$temp + 273.15}]
}

# The worst error of A(T) against A0^(T0/T) in %, over RATIOS, a dict of temperature in C and A, which must
# hold the room temperature. Returns the error and its temperature, the first on a tie.
proc mirror_law::law_error {ratios} {
    variable room
    if {![dict exists $ratios $room]} {
        error "no ratio at $room C, which the law needs for A0"
    }
    dict for {temp ratio} $ratios {
        if {$ratio <= 0} {
            error "the ratio at $temp C is $ratio, and a current ratio is positive"
        }
    }
    set a0 [dict get $ratios $room]
    set worst ""
    dict for {temp ratio} $ratios {
        set law [expr {$a0 ** ([kelvin $room] / [kelvin $temp])}]
        set error [expr {100.0 * abs($ratio / $law - 1)}]
        if {$worst eq "" || $error > [lindex $worst 0]} {
            set worst [list $error $temp]
        }
    }
    return $worst
}

# The row's limit, read from the locked limits file so that the number stands in one place.
proc mirror_law::limit {{path ""}} {
    variable limits
    variable row
    if {$path eq ""} {set path $limits}
    set limit ""
    foreach block [mismatch::limits_tables $path spec] {
        if {![regexp -line "^name\\s*=\\s*\"$row\"\\s*$" $block]} continue
        if {$limit ne "" || ![regexp -line {^max\s*=\s*(\S+)\s*$} $block -> limit]} {
            error "$path: no single max for the row $row"
        }
    }
    if {$limit eq ""} {
        error "$path: no row $row"
    }
    return [decimal $limit "$path: the max of $row"]
}

# Signoff's figures

# The ratios of every netlist and corner, as a dict of {netlist corner} and a dict of temperature and A.
# Each netlist must hold every corner, and each corner all three temperatures.
proc mirror_law::read_ratios {path} {
    variable ratio_rows
    variable corners
    set ratios [dict create]
    dict for {name temp} $ratio_rows {
        foreach line [read_row $path $name] {
            lassign $line where netlist value unit
            if {$unit ne ""} {
                error "$path: $name is given in '$unit', and a current ratio has no unit"
            }
            if {[dict exists $ratios [list $netlist $where] $temp]} {
                error "$path: $name is given twice on the $netlist at $where"
            }
            dict set ratios [list $netlist $where] $temp $value
        }
    }
    set netlists [lsort -unique [lmap key [dict keys $ratios] {lindex $key 0}]]
    foreach netlist $netlists {
        foreach corner $corners {
            foreach {name temp} $ratio_rows {
                if {![dict exists $ratios [list $netlist $corner] $temp]} {
                    error "$path: no line of $name on the $netlist at $corner"
                }
            }
        }
    }
    dict for {key values} $ratios {
        if {[lindex $key 1] ni $corners} {
            error "$path: the ratios are given at '[lindex $key 1]', which is not one of the corners $corners"
        }
    }
    return $ratios
}

# The bench's own law error of every netlist and corner, as a dict of {netlist corner} and the value in %.
proc mirror_law::read_errors {path} {
    variable row
    set errors [dict create]
    foreach line [read_row $path $row] {
        lassign $line where netlist value unit
        if {$unit ne "%"} {
            error "$path: $row is given in '$unit', not in %"
        }
        if {[dict exists $errors [list $netlist $where]]} {
            error "$path: $row is given twice on the $netlist at $where"
        }
        dict set errors [list $netlist $where] $value
    }
    return $errors
}

# The cell and its bench

# The input current and the planted voltage, from the bench's lines Iin and Vplant.
proc mirror_law::bench_sources {{path ""}} {
    variable bench
    if {$path eq ""} {set path $bench}
    set text [read_text $path "the bench"]
    set values {}
    foreach name {Iin Vplant} {
        set found [regexp -all -inline -line -nocase "^$name\\s+\\S+\\s+\\S+\\s+(?:dc\\s+)?(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "$path: expected one line '$name NODE NODE dc VALUE', found [expr {[llength $found] / 2}]"
        }
        lappend values [spice_number [lindex $found 1] "$path: $name"]
    }
    return $values
}

# The device, finger width, length and fingers of the gated output and of the input.
proc mirror_law::cell_size {{path ""}} {
    variable root
    variable cell
    if {$path eq ""} {set path [file join $root primitives $cell.params]}
    set parameters [tunrung::params::read_file $path]
    # the generator's own checks reject a bad dictionary
    tunrung::plan $parameters $path
    set fingers [dict get $parameters fingers]
    if {[dict size $fingers] != 2 || ![dict exists $parameters gates]} {
        error "$path: the law needs an input and one output whose gates are on a net of their own"
    }
    lassign [dict keys $fingers] input output
    if {[lindex [dict get $parameters gates] 0] ne $output} {
        error "$path: the key 'gates' must name the output $output"
    }
    return [dict create device [dict get $parameters device] w [decimal [dict get $parameters w] "$path: w"] \
        l [decimal [dict get $parameters l] "$path: l"] input [dict get $fingers $input] \
        output [dict get $fingers $output]]
}

# The hand values

proc mirror_law::hand_ratio {point planted} {
    return [expr {exp([dict get $point kappa] * $planted / [ekv::ut [dict get $point temp]])}]
}

# The hand A at 27 C, and the largest inversion coefficient of either device over the table's processes and
# temperatures, with the output at its hand A, which lies above the simulated one.
proc mirror_law::estimate {table} {
    variable room
    lassign [bench_sources] current planted
    set size [cell_size]
    dict with size {}
    set point [ekv::point $table $device $l tt $room]
    set estimate [dict create device $device l $l current $current planted $planted kappa [dict get $point kappa] \
        ratio [hand_ratio $point $planted]]
    set worst ""
    foreach process $ekv::processes {
        foreach temp $ekv::temperatures {
            set point [ekv::point $table $device $l $process $temp]
            set inputs [ekv::ic $point [expr {$w * $input}] $l $current]
            set outputs [ekv::ic $point [expr {$w * $output}] $l [expr {[hand_ratio $point $planted] * $current}]]
            foreach {coefficient which} [list $inputs input $outputs output] {
                if {$worst eq "" || $coefficient > [lindex $worst 0]} {
                    set worst [list $coefficient $which $process $temp]
                }
            }
        }
    }
    dict set estimate inversion $worst
    return $estimate
}

proc mirror_law::describe {estimate} {
    dict with estimate {}
    lassign $inversion coefficient which process temp
    return [format "%s at l=%g um, %.3g A into the input, %.3g V planted: kappa %.4f at tt and 27 C, hand A\
        %.4f, largest inversion coefficient %.4f (the %s at %s, %d C)" $device $l $current $planted $kappa \
        $ratio $coefficient $which $process $temp]
}

proc mirror_law::hand_agrees {hand measured} {
    variable hand_tolerance
    if {$hand <= 0 || $measured <= 0} {
        error "a current ratio must be positive (hand $hand, measured $measured)"
    }
    return [expr {abs($measured / $hand - 1) <= $hand_tolerance}]
}

# Comparisons

# Every netlist and corner of signoff's ratios against the law and the row's limit, the bench's own error
# against the one worked here, and the ratio at tt and 27 C against the hand value. Returns the lines to print
# and the count that fail.
proc mirror_law::compare {path estimate {limit ""}} {
    variable bench_agreement
    variable hand_tolerance
    variable room
    if {$limit eq ""} {set limit [limit]}
    set ratios [read_ratios $path]
    set errors [read_errors $path]
    set lines {}
    set failed 0
    variable corners
    set keys {}
    foreach netlist [lsort -unique [lmap key [dict keys $ratios] {lindex $key 0}]] {
        foreach corner $corners {lappend keys [list $netlist $corner]}
    }
    foreach key $keys {
        lassign $key netlist corner
        lassign [law_error [dict get $ratios $key]] error temp
        if {$error <= $limit} {
            set verdict "within [format %g $limit] %"
        } else {
            set verdict "FAILS the [format %g $limit] % limit"
            incr failed
        }
        lappend lines [format "law error %.3f %% on the %s at %s, worst at %d C: %s" $error $netlist $corner \
            $temp $verdict]
        if {![dict exists $errors $key]} {
            error "$path: no line of the law error on the $netlist at $corner"
        }
        set printed [dict get $errors $key]
        if {abs($printed - $error) <= $bench_agreement} {
            set verdict "agrees within $bench_agreement %"
        } else {
            set verdict "DISAGREES by more than $bench_agreement %"
            incr failed
        }
        lappend lines [format "the bench printed %.4f %% on the %s at %s, against %.4f %% here: %s" $printed \
            $netlist $corner $error $verdict]
    }
    set hand [dict get $estimate ratio]
    set found 0
    dict for {key values} $ratios {
        lassign $key netlist corner
        if {$corner ne "tt"} continue
        incr found
        set measured [dict get $values $room]
        if {[hand_agrees $hand $measured]} {
            set verdict "agrees within [format %g [expr {100 * $hand_tolerance}]] %"
        } else {
            set verdict "DISAGREES by more than [format %g [expr {100 * $hand_tolerance}]] %"
            incr failed
        }
        lappend lines [format "A %.4f on the %s at tt and %d C against the hand value %.4f, ratio %.4f: %s" \
            $measured $netlist $room $hand [expr {$measured / $hand}] $verdict]
    }
    if {$found == 0} {
        error "$path: no ratio at tt"
    }
    return [list $lines $failed]
}

proc mirror_law::check_inversion {estimate} {
    variable inversion_most
    lassign [dict get $estimate inversion] coefficient which process temp
    if {$coefficient > $inversion_most} {
        return [list [format "the %s at %s and %d C runs at an inversion coefficient of %.4f, above %g" $which \
            $process $temp $coefficient $inversion_most] 1]
    }
    return [list [format "every inversion coefficient is %.4f or less, within %g" $coefficient $inversion_most] 0]
}

# The bench on the cell's schematic

# One copy of the bench at tt, 1.8 V and 27 C on the cell's schematic, with the kit's combined models as
# signoff's run header includes them. Returns the figures that the deck prints.
proc mirror_law::run_schematic {folder deck {schematic ""}} {
    variable root
    variable cell
    if {$schematic eq ""} {set schematic [file join $root build spice $cell.spice]}
    set lines [split [string trimright $deck \n] \n]
    set body [lrange $lines 1 end]
    set text [join [list "* [lindex $lines 0]" {*}[ekv::kit_includes tt] ".temp 27" ".param vdd=1.8" \
        [read_text $schematic "the schematic of $cell"] {*}$body] \n]
    set output [run_ngspice $folder mirror_law $text]
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {[dict exists $figures $name]} {
            error "ngspice printed $name twice in $folder"
        }
        dict set figures $name [decimal $value "ngspice's $name"]
    }
    foreach name {error_pct a_room a_cold a_hot} {
        if {![dict exists $figures $name]} {
            error "ngspice printed no $name in $folder"
        }
    }
    return $figures
}

proc mirror_law::main {arguments} {
    variable bench
    variable root
    lassign $arguments command path
    if {$command eq "estimate" && [llength $arguments] == 1} {
        set estimate [estimate [ekv::load]]
        puts "mirror_law: [describe $estimate]"
        lassign [check_inversion $estimate] line failed
        puts "mirror_law: $line"
        return $failed
    }
    if {$command eq "schematic" && [llength $arguments] == 2} {
        set figures [run_schematic $path [read_text $bench "the bench"]]
        puts "mirror_law: on the schematic at tt: [join [lmap {name value} $figures {format "%s %.6g" $name $value}] {, }]"
        return 0
    }
    if {$command ne "compare" || [llength $arguments] != 2} {
        puts stderr "usage: tclsh design/mirror_law.tcl estimate | schematic WORKDIR | compare VALUES_CSV"
        return 2
    }
    # a missing or garbled file fails before the table is read
    read_ratios $path
    set estimate [estimate [ekv::load]]
    puts "mirror_law: [describe $estimate]"
    lassign [check_inversion $estimate] line deep
    puts "mirror_law: $line"
    lassign [compare $path $estimate] lines failed
    foreach line $lines {puts "mirror_law: $line"}
    return [expr {$failed + $deep > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    mismatch::run_as_script mirror_law mirror_law::main
}
