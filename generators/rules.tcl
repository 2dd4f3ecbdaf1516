# SKY130 rule values used by the generators, in nanometres.
# Names follow the periphery rules of the SkyWater design rule manual.

namespace eval tunrung::rules {
    variable grid 5

    # The largest w and l are the upper edges of the kit's model bins (tests/kit.test reads them).
    variable devices {
        nfet_01v8 {model sky130_fd_pr__nfet_01v8 diff ndiff diff_contact ndc gate nfet
                   tap ptap well {} wmin 420 wmax 100000 lmin 150 lmax 100000 rail VSS rail_use ground}
        pfet_01v8 {model sky130_fd_pr__pfet_01v8 diff pdiff diff_contact pdc gate pfet
                   tap ntap well nwell wmin 420 wmax 100000 lmin 150 lmax 100000 rail VDD rail_use power}
    }

    variable taps {
        ptap {diff psd contact psc well {}}
        ntap {diff nsd contact nsc well nwell}
    }

    # contacts and their enclosures
    variable licon 170
    variable licon_to_gate 60
    variable diff_enclosure 60
    variable poly_enclosure 80
    variable polycontact_to_diff 235
    variable mcon 170
    variable mcon_spacing 190
    variable li_enclosure 80
    variable m1_enclosure 30
    variable m1_enclosure_end 60

    # widths and spacings
    variable poly_spacing 210
    variable poly_endcap 130
    variable poly_to_diff 75
    variable li_width 170
    variable li_spacing 170
    variable m1_width 140
    variable m1_spacing 140
    variable diff_spacing 270
    variable diff_to_tap 300
    variable tap_width 410
    variable well_enclosure 180
    variable licon_spacing 170

    # Latch-up (LU.2, LU.3): Magic's full DRC grows each tap contact by 14.915 um and flags any diffusion
    # outside, so a contact of 0.17 um reaches 15 um from its centre along x and y
    variable latchup_reach 15000

    # the generators' own choices
    variable bus_height 300
    variable bus_spacing 200
    variable ring_clearance 400
    variable default_tap_pitch 1000
    # fingers in one row, dummies included; the largest row allowed took about 10 minutes to build
    variable row_fingers 256
}

# res_xhigh_po, drawn as Magic's xres body with an xpc contact area at each end
namespace eval tunrung::rules {
    # the kit's width subcircuits, each extracted by Magic from a body within 10 nm of its width
    variable res_widths {
        350  sky130_fd_pr__res_xhigh_po_0p35
        690  sky130_fd_pr__res_xhigh_po_0p69
        1410 sky130_fd_pr__res_xhigh_po_1p41
        2850 sky130_fd_pr__res_xhigh_po_2p85
        5730 sky130_fd_pr__res_xhigh_po_5p73
    }
    # Magic's device line writes l=l+0.16 for the body length it measures between the end contacts
    variable res_length_added 160
    # the xpc end past the body (licon.1c + li.5)
    variable res_end 2160
    # poly.9 of the kit's KLayout deck: resistor poly to any other poly, diffusion or tap
    variable res_spacing 480
    variable res_to_tap 480
    # The least l gives a body of 0.35 um, the least width of uhrpoly in either direction (poly.1a). The
    # most is our choice: a longer resistor is better drawn as more units in series.
    variable res_lmin [expr {350 + $res_length_added}]
    variable res_lmax 500000
    variable res_units_most 64
    variable res_dummies_most 4
}

# cap_mim_m3_1: the top plate mimcap over its metal3 bottom plate, contact mimcc up to metal4. The unit
# bounds are the kit's device generator's wmin and wmax (sky130A.tcl); the model card has no bins.
namespace eval tunrung::rules {
    variable capacitors {
        cap_mim_m3_1 {model sky130_fd_pr__cap_mim_m3_1 plate mimcap contact mimcc top m4 bottom m3
                      unit_min 2000 unit_max 30000}
    }

    # Magic's sky130A rules for MiM, metal3 and metal4 with their via3 contacts
    variable mim_bottom_enclosure 200
    variable mim_contact_enclosure 80
    variable mim_to_unrelated_m3 1340
    variable via3 320
    variable via2 280
    variable via1 260
    variable wide_metal_spacing 400

    # The generator's own choices. A bottom-plate stub stops half a cut short of the middle of the gap,
    # so the gap takes 2 x 1.34 um less the cut, 2.28 um; 2.4 um also holds two top-plate lanes of 0.6 um,
    # 0.3 um off the plates and 0.6 um apart.
    variable mim_gap 2400
    variable mim_stub_width 1000
    variable mim_cut 400
    variable mim_lane_width 600
    variable mim_lane_offset 300
    variable mim_frame_width 1000
    # Magic extracts metal4 over the bottom plate as if the top plate were not between them, at 84 aF/um2,
    # so the top plate takes its contact on a small pad at the edge where its tab leaves. A contact of
    # 0.72 um is the least that Magic fills with 2 x 2 via3 cuts, and the pad's metal4 is 0.1 um wider
    # on each side.
    variable mim_contact_width 720
    variable mim_pad_enclosure 100
    # active units a side; signoff's notes give 2 to 3 minutes of extraction for 256 MiM units
    variable mim_side_units 16
    variable mim_dummy_rings 3
}

proc tunrung::rules::capacitor {name} {
    variable capacitors
    if {![dict exists $capacitors $name]} {
        error "unknown capacitor '$name' (known: [join [dict keys $capacitors] {, }])"
    }
    return [dict get $capacitors $name]
}

proc tunrung::rules::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown device '$name' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

proc tunrung::rules::tap {name} {
    variable taps
    return [dict get $taps $name]
}

# The size bins of one device's models in a kit model file, each as {lmin lmax wmin wmax} in nm.
proc tunrung::rules::model_bins {text} {
    set bins {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\.model\s} $line]} {
            if {$inside} {lappend bins [bin_edges $bin]}
            set bin [dict create]
            set inside 1
            continue
        }
        if {!$inside} continue
        foreach name {lmin lmax wmin wmax} {
            foreach {- value} [regexp -all -inline -nocase "\\m$name\\s*=\\s*(\\S+)" $line] {
                if {![string is double -strict $value]} {
                    error "model bins: the $name '$value' is not a number"
                }
                if {[dict exists $bin $name]} {error "model bins: a model gives $name twice"}
                dict set bin $name $value
            }
        }
    }
    if {$inside} {lappend bins [bin_edges $bin]}
    if {[llength $bins] == 0} {error "model bins: no .model in the text"}
    return $bins
}

proc tunrung::rules::bin_edges {bin} {
    set edges {}
    foreach name {lmin lmax wmin wmax} {
        if {![dict exists $bin $name]} {error "model bins: a model has no $name"}
        lappend edges [expr {round([dict get $bin $name] * 1e9)}]
    }
    lassign $edges lmin lmax wmin wmax
    if {$lmin >= $lmax || $wmin >= $wmax} {error "model bins: a bin of no size, $edges nm"}
    return $edges
}

# The largest l and w of the bins, once every size between them and the given least l and w is
# found in some bin. A gap fails with its place.
proc tunrung::rules::bin_cover {bins lmin wmin} {
    set ls [list $lmin]
    set ws [list $wmin]
    foreach bin $bins {
        lassign $bin l1 l2 w1 w2
        lappend ls $l1 $l2
        lappend ws $w1 $w2
    }
    set ls [lsort -integer -unique [lmap l $ls {expr {$l < $lmin ? [continue] : $l}}]]
    set ws [lsort -integer -unique [lmap w $ws {expr {$w < $wmin ? [continue] : $w}}]]
    if {[llength $ls] < 2 || [llength $ws] < 2} {
        error "model bins: no bin reaches past l [expr {$lmin / 1000.0}] um and w [expr {$wmin / 1000.0}] um"
    }
    # one test point inside each cell between neighbouring bin edges
    foreach l1 [lrange $ls 0 end-1] l2 [lrange $ls 1 end] {
        foreach w1 [lrange $ws 0 end-1] w2 [lrange $ws 1 end] {
            set l [expr {($l1 + $l2) / 2.0}]
            set w [expr {($w1 + $w2) / 2.0}]
            if {![in_bin $bins $l $w]} {
                error "model bins: no bin covers l [expr {$l / 1000.0}] um and w [expr {$w / 1000.0}] um"
            }
        }
    }
    return [list [lindex $ls end] [lindex $ws end]]
}

proc tunrung::rules::in_bin {bins l w} {
    foreach bin $bins {
        lassign $bin l1 l2 w1 w2
        if {$l >= $l1 && $l <= $l2 && $w >= $w1 && $w <= $w2} {return 1}
    }
    return 0
}
