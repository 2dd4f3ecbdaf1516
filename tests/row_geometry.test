# Probe cases of the row geometry: instance names, the 5 nm grid and long placement records.
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root generators]
package require tunrung

set probes [file join $root tests cases mirror_probe]
proc probe {name} {
    return [tunrung::plan [tunrung::params::read_file [file join $::probes $name.params]]]
}
proc off_grid {plan} {
    set count 0
    foreach shape [dict get $plan shapes] {
        foreach value [lrange $shape 1 4] {
            if {$value != round($value) || round($value) % 5 != 0} {incr count}
        }
    }
    return $count
}

# instance names
test row-names-digit {a device named like another with a digit appended gets instance names of its own} -body {
    set subckt [tunrung::read_subckt [tunrung::spice_text [probe device_name_with_digit]]]
    set names [dict keys [dict get $subckt devices]]
    list [llength $names] [llength [lsort -unique $names]] [lsearch -inline -all $names OUT1_1*]
} -result {30 30 {OUT1_1 OUT1_10 OUT1_11 OUT1_12}}
test row-names-digit-owners {each instance of that probe names its own owner} -body {
    set subckt [tunrung::read_subckt [tunrung::spice_text [probe device_name_with_digit]]]
    set counts [dict create]
    dict for {name device} [dict get $subckt devices] {
        regexp {^(.+)_[0-9]+$} $name -> owner
        dict incr counts $owner
        if {[lindex [dict get $device pins] 0] ne $owner && $owner ne "DUMMY"} {error "$name drains [lindex [dict get $device pins] 0]"}
    }
    lsort -stride 2 $counts
} -result {DUMMY 2 IN 4 OUT 12 OUT1 12}
test row-names-twice {the SPICE reader still refuses a repeated instance} -body {
    catch {tunrung::read_subckt ".subckt c A B\nXA_1 A B B B m w=1 l=1\nXA_1 A B B B m w=1 l=1\n.ends"} message
    set message
} -match glob -result "*XA_1 appears twice"

# the 5 nm grid
foreach name {odd_grid_length_short odd_grid_length_long} {
    test row-grid-$name "every planned coordinate of $name is on the 5 nm grid" -body {
        off_grid [probe $name]
    } -result 0
}
test row-grid-record {gate centres of an odd-step length may lie half a step off, in the record only} -body {
    lrange [dict get [probe odd_grid_length_short] record] 0 3
} -result {dummy 367.5 dummy 812.5}
test row-grid-pair {a pair at an odd-step length stays on the grid} -body {
    off_grid [tunrung::plan {generator pair cell c device pfet_01v8 w 0.42 l 0.245 fingers 8 shared drain rows 2
        dummies 2}]
} -result 0
test row-rect-on-grid {a rectangle on the grid is kept, in whole nanometres} -body {
    tunrung::draw::rect poly 0 -5 205.0 10
} -result {poly 0 -5 205 10}
test row-rect-half-step {a rectangle half a grid step off is refused} -body {
    catch {tunrung::draw::rect poly 0 0 202.5 10} message
    set message
} -result "poly rectangle 0 0 202.5 10 is off the 5 nm grid"
test row-rect-odd-nanometre {a rectangle one nanometre off the grid is refused} -body {
    catch {tunrung::draw::rect li 203 0 400 10} message
    set message
} -result "li rectangle 203 0 400 10 is off the 5 nm grid"
test row-rect-negative-off {a negative coordinate off the grid is refused} -body {
    catch {tunrung::draw::rect m1 -2 -10 400 10} message
    set message
} -result "m1 rectangle -2 -10 400 10 is off the 5 nm grid"
test row-rect-garbled {a coordinate that is no number is refused} -body {
    catch {tunrung::draw::rect m1 0 0 x 10} message
    set message
} -result "m1 rectangle 0 0 x 10 is off the 5 nm grid"
test row-rect-empty {an empty rectangle is still refused} -body {
    catch {tunrung::draw::rect m1 0 0 0 10} message
    set message
} -result "empty m1 rectangle 0 0 0 10"
test row-flip {a flip about a line keeps rectangles on the grid} -body {
    tunrung::draw::flip {{m1 0 100 50 300}} 1005
} -result {{m1 0 705 50 905}}
test row-flip-off-grid {a flip about a line half a step off the grid is refused} -body {
    catch {tunrung::draw::flip {{m1 0 100 50 300}} 1002} message
    set message
} -match glob -result "*off the 5 nm grid"

# long placement records
test row-parts-short {a short property stays one} -body {
    tunrung::draw::property_parts tunrung_fingers {A 1 B 2}
} -result {tunrung_fingers {A 1 B 2}}
test row-parts-at-limit {a property at the limit stays one} -body {
    llength [tunrung::draw::property_parts key [string repeat a 20] 20]
} -result 2
test row-parts-past-limit {a property one character past the limit splits at an element} -body {
    tunrung::draw::property_parts key "[string repeat a 10] [string repeat b 10]" 20
} -result [list key_1 [string repeat a 10] key_2 [string repeat b 10]]
test row-parts-element-too-long {an element longer than the limit fails} -body {
    catch {tunrung::draw::property_parts key "a [string repeat b 30]" 20} message
    set message
} -result "the property key has an element longer than 20 characters"
test row-parts-long-record {the long probe's record splits into parts under Magic's command limit} -body {
    set record [dict get [probe long_placement_record] record]
    set parts [tunrung::draw::property_parts tunrung_fingers $record]
    set longest 0
    set joined {}
    foreach {key part} $parts {
        set longest [expr {max($longest, [string length "property $key {$part}"])}]
        lappend joined {*}$part
    }
    list [expr {[string length $record] > 2048}] [lsearch -all -inline [dict keys $parts] tunrung_fingers] \
        [expr {$longest < 2048}] [expr {$joined eq $record}]
} -result {1 {} 1 1}

set files [makeDirectory records]
proc mag {name lines} {
    return [makeFile "magic\ntech sky130A\n<< properties >>\n[join $lines \n]\n<< end >>\n" $name $::files]
}
test row-read-parts {a record in numbered parts reads back whole} -body {
    tunrung::fingers::read_record [mag parts.mag {
        {string tunrung_fingers_2 B 30 A 40} {string tunrung_fingers_1 A 10 B 20}}]
} -result {A 10 B 20 B 30 A 40}
test row-read-parts-missing {a record with a missing part fails} -body {
    catch {tunrung::fingers::read_record [mag gap.mag {
        {string tunrung_fingers_1 A 10 B 20} {string tunrung_fingers_3 B 30 A 40}}]} message
    set message
} -match glob -result "*the part 2 of tunrung_fingers is missing"
test row-read-parts-twice {a record with a part twice fails} -body {
    catch {tunrung::fingers::read_record [mag twice.mag {
        {string tunrung_fingers_1 A 10 B 20} {string tunrung_fingers_1 B 30 A 40}}]} message
    set message
} -match glob -result "*the part 1 of tunrung_fingers appears twice"
test row-read-parts-no-first {a record whose parts start past 1 fails} -body {
    catch {tunrung::fingers::read_record [mag late.mag {{string tunrung_fingers_2 A 10 B 20}}]} message
    set message
} -match glob -result "*the part 1 of tunrung_fingers is missing"
test row-read-y {the y record is read by its own key} -body {
    tunrung::fingers::read_record [mag both.mag {
        {string tunrung_fingers A 10 B 20} {string tunrung_fingers_y A 5 B 5}}] tunrung_fingers_y
} -result {A 5 B 5}
test row-read-y-missing {a cell without a y record fails for y} -body {
    catch {tunrung::fingers::read_record [mag x_only.mag {{string tunrung_fingers A 10 B 20}}] tunrung_fingers_y} message
    set message
} -match glob -result "*has no tunrung_fingers_y record"
test row-placement-no-y {the placement check fails on a cell without a y record} -body {
    set path [mag no_y.mag {{string tunrung_fingers A 10 B 10}}]
    list [catch {exec tclsh [file join $root checks placement.tcl] $path} message] \
        [string match "*cannot check*tunrung_fingers_y*" $message]
} -result {1 1}
test row-placement-off-in-y {the placement check fails on a cell off centroid in y only} -body {
    set path [mag off_y.mag {{string tunrung_fingers A 10 B 10 A 20 B 20} {string tunrung_fingers_y A 0 B 0 A 0 B 1000}}]
    list [catch {exec tclsh [file join $root checks placement.tcl] $path} message] \
        [string match "*off centroid in y: centroids differ by 500.0 nm*" $message]
} -result {1 1}
test row-placement-both {the placement check passes a cell centred in x and y} -body {
    set path [mag centred.mag {{string tunrung_fingers A 10 B 10 A 20 B 20} {string tunrung_fingers_y A 0 B 0 A 1000 B 1000}}]
    exec tclsh [file join $root checks placement.tcl] $path
} -result "centred.mag: common centroid, spread 0.0 nm in x, 0.0 nm in y"

cleanupTests
