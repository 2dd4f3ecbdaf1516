# Hand estimate of a 1:1 mirror's current mismatch sigma, checked against the sigma that signoff measured.

namespace eval mirror_sigma {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell mirror_1to1_2u
    variable row mirror_mismatch
    variable factor 1.5
    variable assignments_read [dict create]
}
lappend auto_path [file join $mirror_sigma::root generators]
package require tunrung

# A plain decimal number, as SPICE and signoff write them; rejects hex, NaN, Inf and padding.
proc mirror_sigma::decimal {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc mirror_sigma::spice_number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    foreach {suffix scale} $scales {
        set mantissa [string range $lower 0 end-[string length $suffix]]
        if {[string match *$suffix $lower] && [regexp {[0-9.]$} $mantissa]} {
            return [expr {[decimal $mantissa $what] * $scale}]
        }
    }
    return [decimal $text $what]
}

proc mirror_sigma::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $what '$path'"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc mirror_sigma::kit_folder {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's models cannot be read"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# Kit parameters

proc mirror_sigma::matching_constant {kit name} {
    set path [file join $kit continuous models_global.spice]
    set text [read_text $path "the kit's global model file"]
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "$path: no matching constant '$name'"
    }
    return [decimal $value "$path: $name"]
}

# The {expression} assignments in the instance part of the kit's subcircuit for one device.
proc mirror_sigma::subckt_assignments {kit model} {
    variable assignments_read
    if {[dict exists $assignments_read $kit $model]} {
        return [dict get $assignments_read $kit $model]
    }
    set path [file join $kit continuous models_fet.spice]
    set text [read_text $path "the kit's FET model file"]
    set name sky130_fd_pr__$model
    if {![regexp -indices -line "^\\.subckt\\s+$name\\s" $text start]} {
        error "$path: no subcircuit $name"
    }
    set text [string range $text [lindex $start 0] end]
    if {![regexp -indices -line {^\.model\s} $text stop]} {
        error "$path: the subcircuit $name has no .model card"
    }
    set text [string range $text 0 [lindex $stop 0]-1]
    regsub -all -line {^\*.*$} $text {} text
    regsub -all {\n\+} $text { } text
    set assignments [dict create]
    foreach {all key value} [regexp -all -inline {(\w+)\s*=\s*\{([^{}]*)\}} $text] {
        # the device line passes l = {l} and the like through unchanged
        if {$key ne [string trim $value]} {dict set assignments $key $value}
    }
    if {![dict exists $assignments delvto]} {
        error "$path: the subcircuit $name sets no delvto"
    }
    dict set assignments_read $kit $model $assignments
    return $assignments
}

# Evaluate one kit expression in Tcl. The names that the estimate knows are listed here;
# any other name fails, so a change in the kit cannot slip into the estimate unread.
proc mirror_sigma::evaluate {kit model expression values gauss} {
    set assignments [subckt_assignments $kit $model]
    regsub -all -nocase {agauss\([^()]*\)} $expression "($gauss)" expression
    set result ""
    set rest $expression
    while {[regexp {^([^A-Za-z0-9_.]*)([A-Za-z_][A-Za-z0-9_]*|[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(.*)$} \
            $rest -> before token rest]} {
        append result $before
        if {[regexp {^[0-9.]} $token]} {
            # scan, because Tcl would read a literal such as 08 as octal
            append result [scan $token %g]
        } elseif {[string index [string trimleft $rest] 0] eq "("} {
            if {$token ne "sqrt"} {
                error "the kit's delvto of $model calls '$token', which the estimate does not know"
            }
            append result $token
        } elseif {[dict exists $values $token]} {
            append result [expr {double([dict get $values $token])}]
        } elseif {[dict exists $assignments $token]} {
            append result "([evaluate $kit $model [dict get $assignments $token] $values $gauss])"
        } elseif {[string match sw_mm_vth0_* $token]} {
            append result [matching_constant $kit $token]
        } elseif {[string match sw_vth0_* $token]} {
            # corner and process shifts: zero at tt, and they cancel in the difference below
            append result 0.0
        } else {
            error "the kit's delvto of $model names '$token', which the estimate does not know"
        }
    }
    append result $rest
    if {![regexp {^[-+*/(). 0-9eEsqrt]*$} $result]} {
        error "the kit's delvto of $model could not be read: '$expression'"
    }
    return [expr $result]
}

# Sigma of one finger's VT shift in volts: the part of delvto that moves with the kit's AGAUSS(0,1,1).
proc mirror_sigma::finger_sigma_vt {kit model w l} {
    set values [dict create w $w l $l mult 1 mismatch_factor 1 MC_MM_SWITCH 1]
    set delvto [dict get [subckt_assignments $kit $model] delvto]
    return [expr {[evaluate $kit $model $delvto $values 1] - [evaluate $kit $model $delvto $values 0]}]
}

# Each finger draws its own VT shift, so a device of N fingers shifts by sigma_finger / sqrt(N), and the error of
# Iout/Iin is gm/I times the difference of the two devices' shifts.
proc mirror_sigma::sigma_pct {sigma_vt gm_over_i input_fingers output_fingers} {
    return [expr {100.0 * $gm_over_i * $sigma_vt * sqrt(1.0 / $input_fingers + 1.0 / $output_fingers)}]
}

# Operating point

proc mirror_sigma::parse_gm_over_i {output} {
    if {![regexp -line {^gm_over_i = (\S+)\s*$} $output -> value]} {
        error "ngspice printed no gm_over_i:\n[join [lrange [split [string trim $output] \n] end-5 end] \n]"
    }
    set value [decimal $value "ngspice's gm_over_i"]
    if {$value <= 0} {
        error "ngspice's gm_over_i is $value, not positive"
    }
    return $value
}

# gm/I of the diode device alone, every finger on its own line as in the cell, at tt and 27 C.
proc mirror_sigma::gm_over_i {kit model w l fingers current folder} {
    switch -- $model {
        nfet_01v8 {set rail 0; set source "Ibias vdd d dc $current"}
        pfet_01v8 {set rail vdd; set source "Ibias d 0 dc $current"}
        default {error "the estimate knows nfet_01v8 and pfet_01v8, not '$model'"}
    }
    file mkdir $folder
    set lines [list "* gm/I of one mirror device" ".lib [file join $kit sky130.lib.spice] tt" ".temp 27" \
        "Vsupply vdd 0 1.8" $source]
    set terms {}
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend lines "X$i d d $rail $rail sky130_fd_pr__$model w=$w l=$l"
        lappend terms "@m.x$i.msky130_fd_pr__$model\[gm\]"
    }
    lappend lines .control op "let gm_over_i = ([join $terms +]) / $current" "print gm_over_i" .endc .end
    set f [open [file join $folder gm_over_i.sp] w]
    puts $f [join $lines \n]
    close $f
    # the kit's ngspice settings, which signoff's runs use too
    set f [open [file join $folder .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck"
    close $f
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b gm_over_i.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed in $folder:\n$output"
    }
    return [parse_gm_over_i $output]
}

# The cell and its bench

proc mirror_sigma::read_params {path} {
    set parameters [tunrung::params::read_file $path]
    # the generator's own checks reject a bad dictionary
    tunrung::plan $parameters
    if {[dict size [dict get $parameters fingers]] != 2} {
        error "$path: the key 'fingers' must name the input and the output device with their counts"
    }
    return $parameters
}

proc mirror_sigma::bench_current {path} {
    set text [read_text $path "the bench"]
    set found [regexp -all -inline -line -nocase {^Iin\s+\S+\s+\S+\s+(?:dc\s+)?(\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "$path: expected one line 'Iin NODE NODE dc CURRENT', found [expr {[llength $found] / 2}]"
    }
    return [spice_number [lindex $found 1] "$path: Iin"]
}

proc mirror_sigma::estimate {} {
    variable root
    variable cell
    set kit [kit_folder]
    set parameters [read_params [file join $root primitives $cell.params]]
    set current [bench_current [file join $root benches mirror_match.sp]]
    set model [dict get $parameters device]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    lassign [dict values [dict get $parameters fingers]] input output
    set sigma_vt [finger_sigma_vt $kit $model $w $l]
    set ratio [gm_over_i $kit $model $w $l $input $current [file join $root build mirror_sigma]]
    return [dict create model $model w $w l $l input $input output $output current $current \
        sigma_vt $sigma_vt gm_over_i $ratio sigma_pct [sigma_pct $sigma_vt $ratio $input $output]]
}

proc mirror_sigma::describe {estimate} {
    dict with estimate {}
    return [format "%s w=%s l=%s, %d and %d fingers at %.3g A: finger VT sigma %.3f mV, gm/I %.2f /V,\
        hand estimate %.3f %%" $model $w $l $input $output $current [expr {$sigma_vt * 1e3}] $gm_over_i $sigma_pct]
}

# Signoff's figures

# Every row of the mirror's spec row in signoff's values.csv, as a list of {where netlist value}.
proc mirror_sigma::read_measured {path} {
    variable row
    package require csv
    set text [read_text $path "signoff's figures"]
    set lines [split [string trimright $text \n] \n]
    set header [csv::split [lindex $lines 0]]
    set columns {}
    foreach name {row where value unit netlist} {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: the header '[lindex $lines 0]' has no column '$name'"
        }
        lappend columns $index
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: line $number has [llength $fields] fields, not [llength $header]: '$line'"
        }
        lassign [lmap index $columns {lindex $fields $index}] name where value unit netlist
        if {$name ne $row} continue
        set value [decimal $value "$path: line $number, the value of $row"]
        if {$value <= 0} {
            error "$path: line $number gives $row as $value, and a sigma is positive"
        }
        if {$unit ne "%"} {
            error "$path: line $number gives $row in '$unit', not in %"
        }
        if {![regexp {sigma of \d+ samples} $where]} {
            error "$path: line $number gives $row at '$where', which is not a sigma of samples"
        }
        lappend rows [list $where $netlist $value]
    }
    if {[llength $rows] == 0} {
        error "$path: no row '$row'"
    }
    return $rows
}

proc mirror_sigma::agrees {estimate measured} {
    variable factor
    if {$estimate <= 0 || $measured <= 0} {
        error "a sigma must be positive (estimate $estimate, measured $measured)"
    }
    set ratio [expr {$measured / $estimate}]
    return [expr {$ratio <= $factor && $ratio >= 1.0 / $factor}]
}

# Compares every row with the estimate. Returns the lines to print and the count that disagree.
proc mirror_sigma::compare {path estimate} {
    variable factor
    set lines {}
    set disagree 0
    foreach measured [read_measured $path] {
        lassign $measured where netlist value
        if {[agrees $estimate $value]} {
            set verdict "agrees within a factor of $factor"
        } else {
            set verdict "DISAGREES by more than a factor of $factor"
            incr disagree
        }
        lappend lines [format "measured %.3f %% on the %s (%s) against the hand estimate %.3f %%, ratio %.2f: %s" \
            $value $netlist $where $estimate [expr {$value / $estimate}] $verdict]
    }
    return [list $lines $disagree]
}

proc mirror_sigma::main {arguments} {
    lassign $arguments command path
    if {$command eq "estimate" && [llength $arguments] == 1} {
        puts "mirror_sigma: [describe [estimate]]"
        return 0
    }
    if {$command ne "compare" || [llength $arguments] != 2} {
        puts stderr "usage: tclsh design/mirror_sigma.tcl estimate | compare VALUES_CSV"
        return 2
    }
    # a missing or garbled file fails before the ngspice run
    read_measured $path
    set estimate [estimate]
    puts "mirror_sigma: [describe $estimate]"
    lassign [compare $path [dict get $estimate sigma_pct]] lines disagree
    foreach line $lines {puts "mirror_sigma: $line"}
    return [expr {$disagree > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mirror_sigma::main $::argv} status]} {
        puts stderr "mirror_sigma: $status"
        exit 1
    }
    exit $status
}
