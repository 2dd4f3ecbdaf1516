# SKY130 rule values used by the generators, in nanometres.
# Names follow the periphery rules of the SkyWater design rule manual.

namespace eval tunrung::rules {
    variable grid 5

    variable devices {
        nfet_01v8 {model sky130_fd_pr__nfet_01v8 diff ndiff diff_contact ndc gate nfet
                   tap ptap well {} wmin 420 lmin 150 rail VSS}
        pfet_01v8 {model sky130_fd_pr__pfet_01v8 diff pdiff diff_contact pdc gate pfet
                   tap ntap well nwell wmin 420 lmin 150 rail VDD}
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

    # the generators' own choices
    variable bus_height 300
    variable bus_spacing 200
    variable ring_clearance 400
    variable default_tap_pitch 1000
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
