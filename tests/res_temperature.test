# The temperature coefficient of one divider unit in the kit's two model sets.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design mismatch.tcl]

set ngspice_library [file join $env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
# One 1p41 unit of the divider's length at -40, 27 and 125 C, as resistances in Ohm.
proc unit_resistances {name models} {
    set deck [list "* one divider unit at three temperatures" {*}$models \
        "Vunit top 0 1" "Xunit top 0 0 sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=54.125" ".control"]
    foreach temperature {-40 27 125} {
        lappend deck "option temp=$temperature" "op" "print -1 / i(Vunit)"
    }
    lappend deck ".endc" ".end"
    set output [mismatch::run_ngspice [file join $::root build tests res_temperature $name] unit [join $deck \n]]
    set values [regexp -all -inline -line {^-1 / i\(vunit\) = (\S+)$} $output]
    if {[llength $values] != 6} {error "$name: [expr {[llength $values] / 2}] resistances in the log, not 3"}
    return [lmap {line value} $values {mismatch::decimal $value "the resistance"}]
}

# Changes from 27 C at -40 and 125 C in %, to 0.1 %.
proc changes {resistances} {
    lassign $resistances cold room hot
    list [format %.1f [expr {100 * ($cold / $room - 1)}]] [format %.1f [expr {100 * ($hot / $room - 1)}]]
}

test res-temperature-ngspice-library {the kit's ngspice library gives the architecture's +11.0 and -11.8 %} -body {
    changes [unit_resistances library [list ".lib $ngspice_library tt"]]
} -result {11.0 -11.8}

test res-temperature-combined {the combined models that signoff runs give the same +11.0 and -11.8 %} -body {
    changes [unit_resistances combined [mismatch::run_header [mismatch::kit_folder] tt nom nom]]
} -result {11.0 -11.8}

# The cause: ngspice drops a .model card's tc1 on a resistor whose value is an expression of node voltages, as
# the combined model's body is, and keeps an instance's tc1 on the same resistor.
test res-temperature-expression-model {ngspice keeps tc1 for a plain resistor and drops it for a voltage expression} -body {
    set deck [list "* model tc1 on plain and expression resistors" ".model body r tc1=-2e-3" \
        "Vplain plain 0 1" "Rplain plain 0 body r=1000" \
        "Vexpression expression 0 1" "Rexpression expression 0 body r={1000*(1+0*v(expression))}" \
        "Vinstance instance 0 1" "Rinstance instance 0 r={1000*(1+0*v(instance))} tc1=-2e-3" ".control"]
    foreach temperature {-40 125} {
        lappend deck "option temp=$temperature" "op" "print -1 / i(Vplain)" "print -1 / i(Vexpression)" \
            "print -1 / i(Vinstance)"
    }
    lappend deck ".endc" ".end"
    set output [mismatch::run_ngspice [file join $::root build tests res_temperature expression] unit [join $deck \n]]
    set values [regexp -all -inline -line {^-1 / i\(v\w+\) = (\S+)$} $output]
    if {[llength $values] != 12} {error "[expr {[llength $values] / 2}] resistances in the log, not 6"}
    lmap {line value} $values {format %.0f [mismatch::decimal $value "the resistance"]}
} -result {1134 1000 1134 804 1000 804}

cleanupTests
