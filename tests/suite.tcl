# make test: unit tests, sign-off of each configuration, the studies that read its results, then the open items.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0

proc step {name command} {
    puts "\n== $name"
    set status [catch {exec {*}$command >@stdout 2>@stderr} message]
    if {$status} {
        puts "$name: failed ($message)"
        incr ::failed
    } else {
        incr ::passed
    }
}

# unit tests count case by case
puts "== unit tests"
catch {exec tclsh tests/run.tcl 2>@1} output
puts $output
if {[regexp -line {^unit: (\d+) passed, (\d+) failed$} $output -> p f]} {
    incr passed $p
    incr failed $f
} else {
    puts "unit tests: no tally line"
    incr failed
}

step "control conversions under d_cosim against the hand codes" {tclsh checks/conversion.tcl run build/conversion}

# the EKV table refitted from fresh sweeps, in scratch outside the repository
set ekv_work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ekv-check-[pid]]
step "EKV table against a fresh fit" [list tclsh design/ekv.tcl check $ekv_work]
file delete -force $ekv_work

# the layout check on every built cell
set cells [lsort [glob -nocomplain build/mag/*.mag]]
if {[llength $cells] == 0} {
    puts "\n== layout check\nlayout check: no built cell in build/mag"
    incr failed
} else {
    step "layout check" [list tclsh checks/layout.tcl {*}$cells]
}

# a configuration passes here when signoff's last line is PASS or OPEN
foreach config {primitives adc} {
    puts "\n== signoff run signoff/$config.toml"
    set status [catch {exec signoff run signoff/$config.toml 2>@1} output]
    puts $output
    set last [lindex [split [string trim $output] \n] end]
    if {!$status && [regexp {^SIGNOFF (PASS|OPEN) } $last]} {
        incr passed
    } else {
        puts "signoff $config: not passed or open"
        incr failed
    }
}

step "mirror sigma against the hand estimate" \
    {tclsh design/mirror_sigma.tcl compare build/signoff/primitives/spec/values.csv}
step "pair offset sigma against the hand estimate" \
    {tclsh design/pair_sigma.tcl compare build/signoff/primitives/spec/values.csv}
step "mirror law against A0^(T0/T) and the hand value" \
    {tclsh design/mirror_law.tcl compare build/signoff/primitives/spec/values.csv}
step "divider against the hand values" \
    {tclsh design/divider.tcl compare build/signoff/adc/spec/values.csv build/signoff/adc/netlists/divider.spice}
step "ramp capacitor against the hand values" {tclsh design/ramp_cap.tcl compare build/signoff/adc/spec/values.csv}

# The 27 C trim absorbs the ratio's mismatch, so no row judges it. signoff sim writes to its own
# build/signoff/adc.sim.divider_transfer and leaves the report of signoff run in place. The sigma is taken from
# each sample's log there, because the summary line that signoff sim prints has no documented format.
file mkdir build/divider_sigma
if {[catch {exec signoff sim signoff/adc.toml divider_transfer --samples 40 > build/divider_sigma/sim.out 2>@1}]} {
    set f [open build/divider_sigma/sim.out]
    puts "\n== divider ratio sigma\n[join [lrange [split [string trim [read $f]] \n] end-4 end] \n]"
    close $f
    puts "divider ratio sigma: signoff sim failed"
    incr failed
} else {
    step "divider ratio sigma" \
        {tclsh design/divider.tcl mismatch build/signoff/adc.sim.divider_transfer/spec/divider_transfer 40}
}

puts "\n== open items (signoff/pending)"
set f [open signoff/pending]
puts -nonewline [read $f]
close $f
puts "\n$passed passed, $failed failed"
exit [expr {$failed > 0}]
