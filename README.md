# tunrung

tunrung is a Tcl library of Magic generators for matched SKY130 primitives, and an 8-bit single-slope ADC column
built from them. The generators paint common-centroid current mirrors and matched pairs with dummies and guard
rings, unit MiM capacitor arrays inside rings of dummy units, and rows of res_xhigh_po units with end dummies,
from Magic's sky130A layer types with our own procedures. Each cell gets its layout, a SPICE subcircuit written
from its parameters and a LEF. Of the ADC column (reference, ramp, comparator and control) the ramp capacitor,
the input divider and the control RTL are built, and the whole column is sized by hand from an EKV fit of the
kit's devices (*Hand sizing of the column*). The open items stand in `signoff/pending`.

## Setting up

A fresh machine needs the sky130A kit under `$PDK_ROOT`, Magic, Netgen, ngspice with its vlnggen script,
KLayout, tclsh with tcllib, Icarus Verilog, Verilator with g++, Yosys, and the sign-off command `signoff` on the
PATH. `.ci/run` installs the Debian packages that are missing. Then

    make          # every primitive's layout, netlist and LEF, and the control's d_cosim library, into build/
    make test     # unit tests (the control's Icarus cases among them), the layout check, the control's
                  # d_cosim run, signoff run on each configuration, the comparisons with the hand values,
                  # then signoff/pending

The hand sizing and its studies run outside `make test`:

    tclsh design/sizing.tcl size            # design/sized/column.sizes and report.txt
    tclsh design/sizing.tcl check WORK      # each block's schematic against its predictions
    tclsh design/crossings/run.tcl WORK     # tail headroom and follower gain at the kit's sf and fs sections

`make views` copies the built LEF and SPICE views into `views/`, where they are committed and compared with
each new build.

## Sign-off

The project is signed off by `signoff`, a tool the project needs and does not contain. `make test` runs
`signoff run signoff/primitives.toml` and `signoff run signoff/adc.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the
pending list, and `make test` counts it as a run that did its job, not as sign-off.

| Configuration | Cells | Limits |
|---|---|---|
| signoff/primitives.toml | mirror_1to1_2u, pmirror_1to1_25n, npair_w8_l2, ppair_w100_l1, mirror_1to1_25n_gate | the specification's primitive rows, our pair offset row and the mirror law's ratios |
| signoff/adc.toml | ramp_cap, divider, adc_core (no layout yet) | the specification's column rows and our divider rows |

## Layout of the repository

| Folder | Contents |
|---|---|
| generators/ | the Tcl package `tunrung` of Magic generators |
| rtl/ | the control's Verilog and its d_cosim subcircuit for ngspice |
| primitives/ | one parameter file per primitive cell |
| benches/ | ngspice decks that signoff runs, and the control's d_cosim deck with its analog model of the core |
| design/ | the EKV fit and its table, the hand sizing of the column and its generated sizes (design/sized/), hand estimates and short studies |
| checks/ | the layout check (rings, dummies, centroids and array unit sizes from Magic's extraction), the placement record check, and the control's d_cosim codes against their hand values |
| signoff/ | configurations, locked limits and the pending list |
| views/ | committed LEF and SPICE views |
| doc/ | generator manual, hand sizing, control and design review |
| tests/ | unit tests, their inputs and planted faults |
