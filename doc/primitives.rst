Primitive generators
====================

The generators are the Tcl package ``tunrung`` in ``generators/``. Each takes one parameter dictionary, plans
the cell as rectangles on Magic's sky130A layer types, paints the plan in Magic batch mode and writes three
views into ``build/``:

=======================  ==================================================================
View                     Contents
=======================  ==================================================================
build/mag/CELL.mag       the layout, with the placement record as cell properties
build/spice/CELL.spice   a subcircuit written from the parameters, one line per finger
build/lef/CELL.lef       the LEF abstract that Magic writes from the labelled ports
=======================  ==================================================================

No cell of the kit's device generator or of any kit library is placed. The rule values the generators use
stand in one place, ``generators/rules.tcl``. Sign-off judges the built cells. The unit tests also run
Magic's DRC on mirrors across the parameter space that no signed-off cell covers.

Building a cell
---------------

A primitive is one parameter file in ``primitives/``, named after its cell. ``make`` builds every one of them.
To build one cell alone, run Magic with the kit's magicrc::

    TUNRUNG_PARAMETERS=primitives/mirror_1to1_2u.params \
        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        generators/build_cell.tcl

Inside Magic the package loads with ``package require tunrung`` once ``generators/`` is on ``auto_path``,
and ``tunrung::build FILE BUILD`` builds the views of one parameter file. ``tunrung::plan DICT`` only plans,
and also works in plain tclsh, which is how the unit tests use it.

Mirror
------

The mirror generator draws one row of fingers with shared diffusion. The first device named in ``fingers`` is
the diode-connected input, and every device shares its gate. Fingers come in pairs that share a drain, and the
pairs are ordered as a palindrome, so every device has its centroid at the row centre. A 1:1 mirror with four
fingers a side is ABBA in pairs, or IN IN OUT OUT OUT OUT IN IN in fingers. Dummy fingers at both row ends have
gate, source and drain on the rail. A guard ring encloses the row.

==============  ========  =========================================================================
Key             Default   Meaning
==============  ========  =========================================================================
generator       required  ``mirror``
cell            required  the cell's name, equal to the parameter file's name
device          required  ``nfet_01v8`` (rail VSS, ptap ring) or ``pfet_01v8`` (rail VDD, ntap ring in n-well)
w               required  finger width in um, at least 0.42, on the 0.005 um grid
l               required  gate length in um, at least 0.15, on the 0.005 um grid
fingers         required  device names and finger counts, input first, such as ``{IN 4 OUT 4}``
dummies         1         dummy fingers at each row end, at least 1
tap_pitch       1.0       the ring's largest tap contact pitch in um, at least 0.69
==============  ========  =========================================================================

Each finger count must be even. At most one device may have an odd number of finger pairs, because only that
one can sit at the centre of the palindrome. A 1:2 mirror is ``{IN 2 OUT 4}``, which gives OUT IN OUT in
pairs.

The ports are the device names and the rail. Each has a horizontal metal1 bus above the row, the input
nearest to the row and the rail farthest. Drains and sources reach their buses on local interconnect. The
gates join in a poly bar under the row, which a metal1 strap takes up to the input bus. The signal buses run
across the ring to the cell edge, and the rail bus lands on the ring at both ends.

Example
~~~~~~~

``primitives/mirror_1to1_2u.params``::

    generator mirror
    cell      mirror_1to1_2u
    device    nfet_01v8
    w         0.8
    l         9.0
    fingers   {IN 4 OUT 4}
    dummies   1
    tap_pitch 1.0

A bad dictionary stops the build with an error that names the key, for example
``mirror_1to1_2u: the key 'w' (0.415 um) is below the kit's minimum of 0.42 um for nfet_01v8``.

Guard ring
----------

``tunrung::guard_ring::plan TAP PITCH X1 Y1 X2 Y2`` plans a closed ring whose inner edge is the given box.
``ptap`` gives a p+ tap ring on the substrate, and ``ntap`` an n+ tap ring with an n-well that encloses it by
0.18 um. The tap diffusion is 0.41 um wide, so that each contact is enclosed by 0.12 um across the ring, with
local interconnect along its centre line. The tap pitch is the largest distance between neighbouring contact
centres, measured along the centre line and round the corners. The generator spaces the contacts evenly
between the corners, no further apart than the pitch, with a contact at each corner. The default pitch is
1.0 um and the smallest is 0.69 um. Below twice the contact pitch of 0.34 um, even spacing between fixed
corner contacts cannot always keep every contact a contact pitch from the next.

Layout check
------------

``checks/layout.tcl`` checks every pair and mirror instance in a layout from what Magic extracts, because an
R and C extraction cannot see a missing ring or dummy or a shifted finger. It reads the layout and not the
placement record below, and it is the gate on placement. ``checks/placement.tcl`` stays as a quick check of
the record. For each ``.mag`` file it runs
Magic in batch mode with the kit's magicrc, extracts the cell and its subcells, and walks down the hierarchy
through the ``use`` lines of the extraction. A cell whose ``tunrung_generator`` property is ``mirror`` or
``pair`` is an instance to check, whatever cell it is placed in. The property names the kind and nothing of
the placement. Magic flattens each such cell and extracts the flat copy, and the check reads from it each
device's model, its gate, diffusion and body nets, and the tiles of its gate and of the tap diffusion around
it. A finger's position is the area centroid of its gate.

The check applies three rules to each instance.

1. Every nfet finger lies inside a closed ring of ptap diffusion, and every pfet finger inside a closed ring
   of ntap. The check floods the space outside the tap diffusion and its contacts from beyond the cell, also
   through diagonal steps, and a finger that the flood reaches is not enclosed. A gap, a missing side or two
   sides that touch only at a corner therefore leave the ring open.
2. Each row with a matched finger has a dummy at both ends. A row is a chain of fingers whose gates overlap
   in y. A dummy is a finger whose gate, source and drain sit on the rail, which is its body net and so the
   net the ring taps. Where no ring of the right kind encloses the fingers there is no rail, and the check
   says so in the ring's failure instead of judging those rows.
3. The matched devices are the groups of non-dummy fingers of one model that share the gate net and the pair
   of source and drain nets. Their mean finger positions differ by no more than the 5 nm grid, in x and in y.

To check built cells, run ::

    tclsh checks/layout.tcl build/mag/*.mag

It prints a line for each instance with its place in the hierarchy (the top cell, then the instance names
down to it) and its cell, either ``pass`` with the finger count and the centroid spreads, or one ``FAIL`` line
for each broken rule. It exits with status 1 when an instance fails and also when it cannot check a file. That
covers a missing or unreadable file, Magic or the kit's magicrc not found, a line from Magic that is not one
it prints in a good run, a line of the extraction or the flat layout that the check cannot read, and a file
with no pair or mirror instance. ``make test`` runs it on every cell in ``build/mag`` after the unit tests.
Its work files go to ``build/layout_check/CELL/``. One of the built mirrors takes about 0.4 s.

The check judges each instance's own cell with its subcells, so paint that a parent cell draws over an
instance is not seen. It takes rows to run along x in the cell's own coordinates, as the generators draw
them.

Tests
~~~~~

``tests/layout_check.test`` paints mirrors and pairs of 1 x 1 um fingers, four a device, changes their plans
before painting, and runs the check on the saved layouts. The six pair cases need the pair generator and are
listed in ``tests/misses`` until it is merged.

======================================  ===================================================  ========
Case                                    Layout                                               Result
======================================  ===================================================  ========
clean-nfet-mirror, clean-pfet-mirror    as generated                                         pass
signed-off-mirror                       mirror_1to1_2u's parameters                          pass
ring-side-missing                       the ring's right side and its contacts left out      fail
ring-gap                                a 0.3 um gap in the top side of the ring             fail
ring-wrong-kind                         the ring of an nfet mirror drawn as ntap on n-well   fail
right-dummy-missing                     the gate of the right-hand dummy left out            fail
left-dummy-missing                      the gate of the left-hand dummy left out             fail
centroid-x-out-10, -x-in-10             OUT or IN gates moved 10 nm to the right             fail
centroid-x-out-minus-10                 OUT gates moved 10 nm to the left                    fail
centroid-x-out-6.25                     OUT gates moved 5, 5, 5 and 10 nm                    fail
centroid-x-out-5, -x-in-minus-5         OUT gates moved 5 nm right, or IN gates 5 nm left    pass
centroid-y-out-10, -y-in-10             OUT or IN gates widened upwards by 20 nm             fail
centroid-y-out-6.25                     OUT gates widened by 10, 10, 10 and 20 nm            fail
centroid-y-out-5                        OUT gates widened by 10 nm                           pass
nested-clean                            a clean mirror one level down                        pass
nested-faulty                           a clean mirror beside one without its ring side      fail
nested-two-levels                       a clean pfet mirror two levels down                  pass
clean-pair                              npair_w8_l2's parameters                             pass
clean-pair-two-rows                     a cross-coupled pfet pair in two rows                pass
pair-centroid-x-a-10                    the A gates of a pair moved 10 nm                    fail
pair-centroid-x-b-5                     the B gates of a pair moved 5 nm                     pass
pair-upper-right-dummy-missing          the upper row's right-hand dummy gate left out       fail
pair-nested                             a pair and a mirror in one parent cell               pass
missing-file, unreadable-*              no file, three broken files, a missing subcell       fail
no-instance, no-arguments               a cell of poly only, or no file named                fail
no-magic, no-kit                        Magic not on the PATH, or PDK_ROOT unset             fail
ext-*, mag-*, manifest-*                the readers on good, broken and missing files        see below
magic-output-*                          a good run's lines, an unknown line, an error        pass, fail
enclosed-*                              closed, gapped, corner-only and no rings of squares  as named
======================================  ===================================================  ========

The reader cases read a good extraction and a good list of cells from the check's Magic side, and stop with an
error that names the file, and the line where there is one, on a missing extraction and on eleven broken
files. The failing cases also check that the message
names the instance and the rule. The nested-faulty case checks that the faulty instance is named by its place
under the parent cell.

Two planted faults in ``signoff/primitives.toml`` run the check on the 2 uA mirror. In
``mirror_finger_off_centroid`` the finger order becomes ABAB, and the check must say ``off centroid``. In
``ring_removed`` the painting step leaves out the tap diffusion and contacts of that mirror's ring, and the
check must say ``no closed ptap ring``.

Placement record
----------------

Each cell carries its placement as string properties, which later checks read from the ``.mag`` file.

=====================  ====================================================================
Property               Contents
=====================  ====================================================================
tunrung_generator      the generator's name
tunrung_fingers        each finger from left to right, as its owner and its centre x in nm
tunrung_ring           the ring's name, tap kind, pitch in nm and the owners it encloses
tunrung_parameters     the parameter dictionary the cell was built from
=====================  ====================================================================

``checks/placement.tcl`` reads ``tunrung_fingers`` and fails when the centroids of matched devices differ by
more than the 5 nm grid.

Cells
-----

Two mirrors are built and signed off in ``signoff/primitives.toml``.

==================  =========  =====================  ===========  ============================================
Cell                Device     Fingers (w x l, um)    Size (um)    Use
==================  =========  =====================  ===========  ============================================
mirror_1to1_2u      nfet_01v8  4 + 4 of 0.8 x 9.0     94.8 x 5.1   the specification's 1:1 mirror at 2 uA
pmirror_1to1_25n    pfet_01v8  4 + 4 of 2.5 x 9.0     95.2 x 7.1   a 1:1 pFET mirror near the ramp's 25 nA
==================  =========  =====================  ===========  ============================================

The 2 uA mirror is long and narrow so that it runs near strong inversion, where gm/I is low (8.3 /V at
tt) and the kit's threshold mismatch moves the current least. Its diode voltage is 0.77 V at tt. Both finger
sizes lie inside one model bin of the kit, away from the bin edges at 1 and 3 um of width.

Matching of the 2 uA mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/mirror_match.sp`` drives 2 uA into IN, holds OUT at the diode's voltage and prints
``error_pct = 100 (Iout/Iin - 1)``. The kit models mismatch as a threshold shift per finger, with a matching
constant of 3.356 mV um for nfet_01v8, so each 0.8 x 9 um finger has a threshold sigma of 1.60 mV. Four
fingers a side and gm/I of 8.31 /V from a single-device ngspice run give a hand estimate of 0.94 %
(``tclsh design/mirror_sigma.tcl estimate``).

=====================================================  ==========
Run                                                    Sigma
=====================================================  ==========
hand estimate, design/mirror_sigma.tcl                 0.94 %
signoff run signoff/primitives.toml, extracted, tt     1.13 %
=====================================================  ==========

The signoff figure is the sample deviation of 40 fixed-seed samples on the extracted netlist. It lies 1.20
times above the estimate, inside the factor of 1.5 that ``make test`` checks after each sign-off run. Forty
samples give the sigma itself to about 11 %, so most of that gap is sampling. The specification's limit is
2 %.
