# Tests of the control RTL: Icarus scenarios of tests/cases/control/adc_control_bench.v, Verilator's lint and a
# Yosys synthesis.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rtl [file join $root rtl adc_control.v]
set work [file join $root build tests control]
file mkdir $work
set simulation [file join $work bench.vvp]

# Compiled once. Any message from iverilog, a warning included, fails every case that simulates.
file delete -force $simulation
set compiled [expr {![catch {exec iverilog -g2012 -Wall -o $simulation $rtl \
    [file join $root tests cases control adc_control_bench.v] 2>@1} compile_output]}]
if {$compiled && [string trim $compile_output] ne ""} {set compiled 0}

# A code as printed in binary, or "x" where any bit is X or Z.
proc code_value {bits} {
    if {![regexp {^[01]{8}$} $bits]} {return x}
    return [expr "0b$bits"]
}

# Runs one scenario and returns its records: done {clock code valid}, ramp_rst {value clock time}, valid
# {value clock time}, codes, release {clock time}, reset {clock time} and finished. A line it cannot read fails.
proc bench {scenario args} {
    if {!$::compiled} {error "the bench did not compile: $::compile_output"}
    set arguments [list +scenario=$scenario]
    foreach {name value} $args {lappend arguments +$name=$value}
    set output [exec vvp -n $::simulation {*}$arguments 2>@1]
    set records [dict create done {} ramp_rst {} valid {} codes {} release {} reset {} finished 0]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^done value=(\S+) clock=(\d+) code=(\S+) valid=(\S+)$} $line -> value clock code valid]} {
            if {$value ne "1"} {error "DONE reads '$value' at clock $clock"}
            dict lappend records done [list $clock [code_value $code] $valid]
        } elseif {[regexp {^ramp_rst value=(\S) clock=(\d+) time=([0-9.]+)$} $line -> value clock time]} {
            dict lappend records ramp_rst [list $value $clock $time]
        } elseif {[regexp {^valid value=(\S) clock=(\d+) time=([0-9.]+)$} $line -> value clock time]} {
            dict lappend records valid [list $value $clock $time]
        } elseif {[regexp {^code value=(\S+) clock=(\d+)$} $line -> code clock]} {
            dict lappend records codes [code_value $code]
        } elseif {[regexp {^release clock=(\d+) time=([0-9.]+)$} $line -> clock time]} {
            dict lappend records release [list $clock $time]
        } elseif {[regexp {^reset clock=(\d+) time=([0-9.]+)$} $line -> clock time]} {
            dict lappend records reset [list $clock $time]
        } elseif {[regexp {^finished clock=\d+$} $line]} {
            dict set records finished 1
        } elseif {[regexp {^\S+: \$finish called at \d+ } $line]} {
            continue
        } else {
            error "the bench printed a line that is not understood: '$line'"
        }
    }
    if {![dict get $records finished]} {error "the bench did not finish:\n$output"}
    return $records
}

# code and VALID of each published conversion
proc published {records} {
    return [lmap record [dict get $records done] {lrange $record 1 2}]
}

# the last published code, which must carry VALID high
proc last_code {scenario args} {
    set records [bench $scenario {*}$args]
    set last [lindex [dict get $records done] end]
    if {[llength $last] == 0} {error "no conversion was published"}
    lassign $last clock code valid
    if {$valid ne "1"} {error "the last conversion has VALID '$valid'"}
    return $code
}

# clock numbers of the RAMP_RST edges of one value
proc ramp_edges {records value} {
    set clocks {}
    foreach edge [dict get $records ramp_rst] {
        lassign $edge level clock
        if {$level eq $value} {lappend clocks $clock}
    }
    return $clocks
}

proc differences {values} {
    return [lmap a [lrange $values 0 end-1] b [lrange $values 1 end] {expr {$b - $a}}]
}

test control-compiles {Icarus compiles the RTL with its bench and prints nothing} -body {
    list $compiled [string trim $compile_output]
} -result {1 {}}

# conversion length and its parts
test control-conversion-length {published conversions follow each other every 256 clocks} -body {
    differences [lmap record [dict get [bench crossing clock 100 conversions 4] done] {lindex $record 0}]
} -result {256 256 256}

test control-ramp-clocks {RAMP_RST is low for 248 clocks and high for 8} -body {
    set records [bench crossing clock 100 conversions 4]
    set falls [ramp_edges $records 0]
    set rises [lrange [ramp_edges $records 1] 1 end]
    list [lmap fall $falls rise $rises {expr {$rise - $fall}}] \
        [lmap rise [lrange $rises 0 end-1] fall [lrange $falls 1 end] {expr {$fall - $rise}}]
} -result {{248 248 248 248} {8 8 8}}

test control-done-width {DONE is high for one clock a conversion} -body {
    llength [dict get [bench crossing clock 100 conversions 4] done]
} -result 4

test control-code-steady {CODE changes only when a conversion is published} -body {
    set records [bench crossing clock 30 conversions 3]
    dict get $records codes
} -result {0 30}

# Released 30 ns before an edge, RESET ends at the second edge after it, and 8 reset clocks follow.
test control-release {the first ramp starts 10 clocks after RESET is released} -body {
    set records [bench crossing clock 100]
    expr {[lindex [ramp_edges $records 0] 0] - [lindex [dict get $records release] 0 0]}
} -result 10

test control-publish-times {the first conversion is published 261 clocks after the release, the second 517} -body {
    set records [bench crossing clock 100]
    set release [lindex [dict get $records release] 0 0]
    lmap record [lrange [dict get $records done] 0 1] {expr {[lindex $record 0] - $release}}
} -result {261 517}

test control-power-up {RESET before the first edge sets RAMP_RST high without a clock} -body {
    set records [bench crossing clock 100]
    list [lindex [dict get $records ramp_rst] 0] [lindex [dict get $records reset] 0]
} -result {{1 0 1.000} {0 1.000}}

# decisions in the first ramp clocks (design review row 5)
foreach k {0 1 2 3} {
    test control-first-clocks-$k "CMP high in the middle of ramp clock $k gives code $k" -body {
        last_code crossing clock $k
    } -result $k
}

foreach {k offset expected} {
    0 1 0
    0 99 0
    1 1 1
    3 99 3
    4 1 4
} {
    test control-near-edge-$k-$offset "CMP high $offset ns into ramp clock $k gives code $expected" -body {
        last_code crossing clock $k offset $offset
    } -result $expected
}

test control-high-at-start {CMP already high when the ramp starts gives code 0} -body {
    last_code high
} -result 0

test control-middle {CMP high in ramp clock 128 gives code 128} -body {
    last_code crossing clock 128
} -result 128

# the top of the ramp (design review rows 10 and 28)
foreach {k offset expected} {
    246 50 246
    247 50 247
    247 99 247
    248 1 255
    248 50 255
    248 79 255
} {
    test control-top-$k-$offset "CMP high $offset ns into clock $k of the ramp gives code $expected" -body {
        last_code crossing clock $k offset $offset
    } -result $expected
}

test control-no-decision {CMP low throughout gives code 255} -body {
    last_code none
} -result 255

foreach {edge expected} {1 0 247 246 248 247 249 255} {
    test control-edge-pulse-$edge "a 30 ns pulse on edge $edge after the ramp starts gives code $expected" -body {
        last_code edge_pulse edge $edge
    } -result $expected
}

foreach k {100 246 247} {
    test control-inside-pulse-$k "a 30 ns pulse inside ramp clock $k, which no edge samples, gives 255" -body {
        last_code inside_pulse clock $k
    } -result 255
}

# glitches during reset
test control-reset-glitches {pulses on every edge of the reset clocks give no decision} -body {
    published [bench reset_glitches]
} -result {{255 0} {255 1} {255 1}}

test control-glitches-crossing {pulses on the reset edges leave a crossing in clock 100 at code 100} -body {
    published [bench glitches_crossing clock 100]
} -result {{100 0} {100 1} {100 1}}

test control-bounce {CMP that falls and rises again keeps its first decision} -body {
    last_code bounce clock 50
} -result 50

# RESET and VALID
test control-valid {the first conversion after RESET is invalid and the next ones valid} -body {
    published [bench crossing clock 77 conversions 3]
} -result {{77 0} {77 1} {77 1}}

test control-held {while RESET is held nothing is published and RAMP_RST stays high} -body {
    set records [bench held conversions 3]
    list [dict get $records done] [dict get $records ramp_rst] [dict get $records codes]
} -result {{} {{1 0 1.000}} 0}

# RESET for 30 ns in ramp clock 120 of the third conversion, after two published ones
test control-reset-mid {a reset in mid-conversion drops it and starts again with an invalid conversion} -body {
    published [bench reset_mid clock 60 reset_at 120 reset_in 3 conversions 5]
} -result {{60 0} {60 1} {60 0} {60 1}}

# The first ramp starts on edge 13 at 1250 ns, the third at 1250 + 2 * 25600 = 52450 ns, and RESET rises 40 ns
# into its clock 120, at 64490 ns after edge 645.
test control-reset-mid-at-once {a reset in mid-conversion takes RAMP_RST high and VALID low at once} -body {
    set records [bench reset_mid clock 60 reset_at 120 reset_in 3 conversions 5]
    set reset [lindex [dict get $records reset] end 1]
    list [lsearch -inline -index 2 -real [dict get $records ramp_rst] $reset] \
        [lsearch -inline -index 2 -real [dict get $records valid] $reset]
} -result {{1 645 64490.000} {0 645 64490.000}}

test control-reset-mid-restart {after a reset in mid-conversion the ramp starts 10 clocks after release} -body {
    set records [bench reset_mid clock 60 reset_at 120 reset_in 3 conversions 5]
    set release [lindex [dict get $records release] end 0]
    set falls [lmap clock [ramp_edges $records 0] {if {$clock > $release} {set clock} else continue}]
    expr {[lindex $falls 0] - $release}
} -result 10

# X on CMP
test control-unknown {X on CMP over two conversions reaches neither CODE nor VALID} -body {
    set records [bench unknown clock 77 conversions 3]
    set unknown [lsearch -all -inline [concat [dict get $records codes] \
        [lmap record [dict get $records done] {lindex $record 1}]] x]
    list $unknown [lsearch -all -inline -index 0 [dict get $records valid] x] [lindex [published $records] end]
} -result {{} {} {77 1}}

test control-unknown-in-reset {X on CMP during each reset leaves a crossing in clock 77 at code 77} -body {
    published [bench unknown_in_reset clock 77]
} -result {{77 0} {77 1} {77 1}}

# lint and synthesis
test control-lint {Verilator's lint with every warning on finds nothing} -body {
    set status [catch {exec verilator --lint-only -Wall $rtl 2>@1} output]
    list $status [regexp -all -inline -line {^%.*$} $output]
} -result {0 {}}

# Two flip-flops for each synchroniser, 8 of phase, 8 of the result, 8 of CODE, and RAMP_RST, VALID, DONE and
# the three flags: 34, counted by hand from the RTL.
test control-synthesis {Yosys synthesises the control into 34 flip-flops and no latch} -body {
    set output [exec yosys -p "read_verilog -sv $rtl; synth -top adc_control; check -assert;\
        select -count t:\$_*DFF*; select -count t:\$_*DLATCH*" 2>@1]
    lmap {line count} [regexp -all -inline -line {^(\d+) objects\.$} $output] {set count}
} -result {34 0}

cleanupTests
