# The kit's threshold mismatch per finger, and signoff's measured sigmas set against a hand estimate.

namespace eval mismatch {
    variable factor 1.5
    variable assignments_read [dict create]
    namespace export decimal spice_number read_text limits_tables kit_folder matching_constant subckt_assignments evaluate \
        finger_sigma_vt agrees run_ngspice read_row
}

# A plain decimal number, as SPICE and signoff write them; rejects hex, NaN, Inf and padding.
proc mismatch::decimal {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc mismatch::spice_number {text what} {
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

proc mismatch::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $what '$path'"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The text of each [[KIND]] table of a limits file, from its header to the next header of any table.
proc mismatch::limits_tables {path kind} {
    set text [read_text $path "the limits file"]
    set starts [lmap match [regexp -all -inline -indices -line {^\[\[\w+\]\]\s*$} $text] {lindex $match 0}]
    lappend starts [string length $text]
    set tables {}
    foreach start [lrange $starts 0 end-1] stop [lrange $starts 1 end] {
        set table [string range $text $start [expr {$stop - 1}]]
        if {[string first "\[\[$kind\]\]" $table] == 0} {lappend tables $table}
    }
    return $tables
}

# ngspice exits 0 after an error inside a control section, so the log is read for error lines.
proc mismatch::check_log {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {\merror\M} $line]} {
            error "ngspice reported '[string trim $line]'"
        }
    }
}

# Runs one deck in its own folder, single threaded and with the kit's ngspice settings, which signoff's
# runs use too. Returns ngspice's output.
proc mismatch::run_ngspice {folder name deck} {
    file mkdir $folder
    set f [open [file join $folder $name.sp] w]
    puts $f $deck
    close $f
    set f [open [file join $folder .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed in $folder:\n$output"
    }
    check_log $output
    return $output
}

# The command line of a design script: MAIN returns the exit status, and an error exits 1 under NAME.
proc mismatch::run_as_script {name main} {
    if {[catch {{*}$main $::argv} status]} {
        puts stderr "$name: $status"
        exit 1
    }
    exit $status
}

proc mismatch::kit_folder {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's models cannot be read"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# Kit parameters

proc mismatch::matching_constant {kit name} {
    set path [file join $kit continuous models_global.spice]
    set text [read_text $path "the kit's global model file"]
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "$path: no matching constant '$name'"
    }
    return [decimal $value "$path: $name"]
}

# The {expression} assignments in the instance part of the kit's subcircuit for one device.
proc mismatch::subckt_assignments {kit model} {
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
    check_random_in_delvto $model $assignments
    dict set assignments_read $kit $model $assignments
    return $assignments
}

# The estimates model mismatch as a threshold shift alone, so a random draw anywhere else must stop them.
proc mismatch::check_random_in_delvto {model assignments} {
    set reached {}
    set waiting [list delvto]
    while {[llength $waiting] > 0} {
        set waiting [lassign $waiting key]
        if {$key in $reached} continue
        lappend reached $key
        foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $assignments $key]] {
            if {[dict exists $assignments $token]} {lappend waiting $token}
        }
    }
    dict for {key value} $assignments {
        if {$key ni $reached && [regexp -nocase {\m(a?gauss|a?unif|limit)\s*\(} $value]} {
            error "the kit's $model draws a random value in '$key', outside delvto, which the estimate does not model"
        }
    }
}

# Evaluate one kit expression in Tcl. The names that the estimate knows are listed here;
# any other name fails, so a change in the kit cannot slip into the estimate unread.
proc mismatch::evaluate {kit model expression values gauss} {
    set assignments [subckt_assignments $kit $model]
    regsub -all -nocase {agauss\([^()]*\)} $expression "($gauss)" expression
    set result [substitute $expression sqrt "the kit's delvto of $model calls" \
        [list mismatch::delvto_name $kit $model $values $gauss $assignments]]
    if {![regexp {^[-+*/(). 0-9eEsqrt]*$} $result]} {
        error "the kit's delvto of $model could not be read: '$expression'"
    }
    return [expr $result]
}

proc mismatch::delvto_name {kit model values gauss assignments token} {
    if {[dict exists $values $token]} {
        return [expr {double([dict get $values $token])}]
    }
    if {[dict exists $assignments $token]} {
        return "([evaluate $kit $model [dict get $assignments $token] $values $gauss])"
    }
    if {[string match sw_mm_vth0_* $token]} {
        return [matching_constant $kit $token]
    }
    # corner and process shifts: zero at tt, and they cancel in the difference below
    if {[string match sw_vth0_* $token]} {
        return 0.0
    }
    error "the kit's delvto of $model names '$token', which the estimate does not know"
}

# An expression with its numbers read as decimal and each name replaced by what the command RESOLVE gives
# for it. A function outside FUNCTIONS fails with the words CALLS before its name.
proc mismatch::substitute {expression functions calls resolve} {
    set result ""
    set rest $expression
    while {[regexp {^([^A-Za-z0-9_.]*)([A-Za-z_][A-Za-z0-9_]*|[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(.*)$} \
            $rest -> before token rest]} {
        append result $before
        if {[regexp {^[0-9.]} $token]} {
            # scan, because Tcl would read a literal such as 08 as octal
            append result [scan $token %g]
        } elseif {[string index [string trimleft $rest] 0] eq "("} {
            if {$token ni $functions} {
                error "$calls '$token', which the estimate does not know"
            }
            append result $token
        } else {
            append result [{*}$resolve $token]
        }
    }
    return $result$rest
}

# Sigma of one finger's VT shift in volts: the part of delvto that moves with the kit's AGAUSS(0,1,1).
proc mismatch::finger_sigma_vt {kit model w l} {
    set values [dict create w $w l $l mult 1 mismatch_factor 1 MC_MM_SWITCH 1]
    set delvto [dict get [subckt_assignments $kit $model] delvto]
    return [expr {[evaluate $kit $model $delvto $values 1] - [evaluate $kit $model $delvto $values 0]}]
}

# Signoff's figures

# Every line of one spec row in signoff's values.csv that holds a sigma, as a list of {where netlist value}.
proc mismatch::read_sigmas {path row unit} {
    set rows {}
    foreach line [read_row $path $row] {
        lassign $line where netlist value given
        if {$value <= 0} {
            error "$path: '$where' gives $row as $value, and a sigma is positive"
        }
        if {$given ne $unit} {
            error "$path: '$where' gives $row in '$given', not in $unit"
        }
        if {![regexp {sigma of \d+ samples} $where]} {
            error "$path: $row is given at '$where', which is not a sigma of samples"
        }
        lappend rows [list $where $netlist $value]
    }
    return $rows
}

# Every line of one row in signoff's values.csv, as a list of {where netlist value unit}.
proc mismatch::read_row {path row} {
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
        lappend rows [list $where $netlist [decimal $value "$path: line $number, the value of $row"] $unit]
    }
    if {[llength $rows] == 0} {
        error "$path: no row '$row'"
    }
    return $rows
}

proc mismatch::agrees {estimate measured} {
    variable factor
    if {$estimate <= 0 || $measured <= 0} {
        error "a sigma must be positive (estimate $estimate, measured $measured)"
    }
    set ratio [expr {$measured / $estimate}]
    return [expr {$ratio <= $factor && $ratio >= 1.0 / $factor}]
}

# Compares every line of the row with the estimate. Returns the lines to print and the count that disagree.
proc mismatch::compare {path row unit estimate} {
    variable factor
    set lines {}
    set disagree 0
    foreach measured [read_sigmas $path $row $unit] {
        lassign $measured where netlist value
        if {[agrees $estimate $value]} {
            set verdict "agrees within a factor of $factor"
        } else {
            set verdict "DISAGREES by more than a factor of $factor"
            incr disagree
        }
        lappend lines [format "measured %.3f %s on the %s (%s) against the hand estimate %.3f %s, ratio %.2f: %s" \
            $value $unit $netlist $where $estimate $unit [expr {$value / $estimate}] $verdict]
    }
    return [list $lines $disagree]
}

# The model lines of signoff's run header for one process and its resistor and capacitor corners, in its order.
# ngspice loads the combined files in under a second this way, and in about 9 s through .lib.
proc mismatch::run_header {kit process res cap} {
    set corners {nom typical high high low low}
    if {![dict exists $corners $res] || ![dict exists $corners $cap]} {
        error "resistor and capacitor corners are nom, high or low, not '$res' and '$cap'"
    }
    set rescap res_[dict get $corners $res]__cap_[dict get $corners $cap]
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach name [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        set path [file join $kit $name]
        if {![file readable $path]} {error "cannot read the kit's model file $path"}
        lappend lines ".include \"$path\""
    }
    return $lines
}

# The passive devices' parameters in the kit's combined models

namespace eval mismatch {
    # signoff's corners in signoff/adc.limits.toml and the combined parameter files that each one includes
    variable passive_corners {tt {fet tt res nom cap nom} ss {fet ss res high cap high} ff {fet ff res low cap low}}
    namespace export passive_corners kit_text kit_assignments kit_parameters kit_subckt kit_value corner_scopes \
        switches
}

# A kit file's text with comment lines and "; comments" dropped and continuation lines joined.
proc mismatch::kit_text {path what} {
    set lines {}
    foreach line [split [read_text $path $what] \n] {
        if {[string index $line 0] ne "*"} {lappend lines [regsub {;.*$} $line {}]}
    }
    regsub -all {\n[ \t]*\+} [join $lines \n] { } text
    return $text
}

# The name = value pairs of one line. A value runs to the next name outside braces and parentheses.
proc mismatch::kit_assignments {line} {
    set starts {}
    foreach {whole name} [regexp -all -indices -inline {([A-Za-z_]\w*)\s*=(?!=)} $line] {
        set before [string range $line 0 [lindex $whole 0]-1]
        if {[regexp -all "\[(\{\]" $before] == [regexp -all "\[)\}\]" $before]} {
            lappend starts [list [string range $line {*}$name] [lindex $whole 0] [lindex $whole 1]]
        }
    }
    set assignments [dict create]
    foreach start $starts next [lrange $starts 1 end] {
        lassign $start name - end
        set stop [expr {$next eq "" ? [string length $line] : [lindex $next 1]}]
        dict set assignments $name [string trim [string range $line $end+1 $stop-1]]
    }
    return $assignments
}

# Every .param assignment of a kit file outside its subcircuits.
proc mismatch::kit_parameters {path what} {
    set parameters [dict create]
    set inside 0
    foreach line [split [kit_text $path $what] \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {set inside 1}
        if {[regexp -nocase {^\.ends} $line]} {set inside 0; continue}
        if {!$inside && [regexp -nocase {^\.param\s(.*)$} "$line " -> rest]} {
            set parameters [dict merge $parameters [kit_assignments $rest]]
        }
    }
    return $parameters
}

# One subcircuit of a kit file: the .param assignments inside it and its element lines.
proc mismatch::kit_subckt {path name what} {
    set parameters [dict create]
    set elements {}
    set inside 0
    foreach line [split [kit_text $path $what] \n] {
        set line [string trim $line]
        if {!$inside} {
            set inside [regexp -nocase "^\\.subckt\\s+$name\\s" "$line "]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            return [dict create parameters $parameters elements $elements]
        }
        if {[regexp -nocase {^\.param\s(.*)$} "$line " -> rest]} {
            set parameters [dict merge $parameters [kit_assignments $rest]]
        } elseif {$line ne "" && [string index $line 0] ne "."} {
            lappend elements $line
        }
    }
    error "$path: no subcircuit $name"
}

# The combined parameter files of one corner and the global file, in the order in which names resolve.
proc mismatch::corner_scopes {kit corner} {
    variable passive_corners
    if {![dict exists $passive_corners $corner]} {
        error "the estimate knows the corners [dict keys $passive_corners], not '$corner'"
    }
    set scopes {}
    dict for {kind name} [dict get $passive_corners $corner] {
        set path [file join $kit continuous parameters_${kind}_$name.spice]
        lappend scopes [kit_parameters $path "the kit's $kind parameters at $corner"]
    }
    lappend scopes [kit_parameters [file join $kit continuous models_global.spice] "the kit's global model file"]
    return $scopes
}

# The switches that signoff's run header sets, with the mismatch switch as given.
proc mismatch::switches {mismatch} {
    return [dict create corner_factor 1 process_mc_factor 1 mismatch_factor 1 MC_PR_SWITCH 0 \
        MC_MM_SWITCH $mismatch]
}

# One kit expression in Tcl. A name resolves in VALUES, which hold numbers, and then in each dict of SCOPES
# in turn, which hold the kit's expressions. Every random draw of the kit takes the value DRAW. Any other name
# or function fails, so a term that the estimate does not model cannot read as zero.
proc mismatch::kit_value {expression values scopes draw what {depth 0}} {
    if {$depth > 20} {
        error "$what: the kit's parameters refer to each other in a loop"
    }
    set expression [string map {\{ ( \} ) ' ""} $expression]
    regsub -all -nocase {\ma?gauss\s*\([^()]*\)} $expression "($draw)" expression
    set result [substitute $expression {sqrt max min log abs} "$what: the kit calls" \
        [list mismatch::scope_name $values $scopes $draw $what $depth]]
    if {![regexp {^[-+*/(),. 0-9eEa-z]*$} $result] || [catch {expr $result} value]} {
        error "$what: the kit's expression could not be read: '$expression'"
    }
    return [expr {double($value)}]
}

proc mismatch::scope_name {values scopes draw what depth token} {
    if {[dict exists $values $token]} {
        return [expr {double([dict get $values $token])}]
    }
    foreach scope $scopes {
        if {[dict exists $scope $token]} {
            set inner [kit_value [dict get $scope $token] $values $scopes $draw "$what, $token" [expr {$depth + 1}]]
            return "($inner)"
        }
    }
    error "$what: the kit names '$token', which the estimate does not know"
}
