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

puts "\n== open items (signoff/pending)"
set f [open signoff/pending]
puts -nonewline [read $f]
close $f
puts "\n$passed passed, $failed failed"
exit [expr {$failed > 0}]
