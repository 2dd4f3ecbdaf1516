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
Magic's DRC on mirrors and pairs across the parameter space that no signed-off cell covers.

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
rows            1         1 for one row, 2 for two cross-coupled rows
==============  ========  =========================================================================

Each finger count must be even. At most one device may have an odd number of finger pairs, because only that
one can sit at the centre of the palindrome. A 1:2 mirror is ``{IN 2 OUT 4}``, which gives OUT IN OUT in
pairs.

The ports are the device names and the rail. Each has a horizontal metal1 bus above the row, the input
nearest to the row and the rail farthest. Drains and sources reach their buses on local interconnect. The
gates join in a poly bar under the row, which a metal1 strap takes up to the input bus. The signal buses run
across the ring to the cell edge, and the rail bus lands on the ring at both ends.

Two rows
~~~~~~~~

With ``rows 2`` the mirror folds into two rows, each with half of every device's fingers, so every finger
count must be a multiple of 4. The second row is the mirror image of the first about the buses, which both
rows share. Two devices with equal counts cross-couple: the second row swaps them, so a 1:1 mirror with four
fingers a side is IN OUT over OUT IN in pairs, and eight a side give ABBA over BAAB. Otherwise both rows hold
the same palindrome. Each row's gate bar lies on its outer side and needs the input bus next to its own row,
so the input has a bus at each end of the stack, joined by a vertical metal1 bar outside the ring on the left.
The devices' centroids then coincide in x and in y.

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

Pair
----

The pair generator draws two matched devices A and B with the same finger count, either as a differential
pair with a shared source or as a matched pair with a shared drain. Fingers come in pairs that share the
device's own net between their two gates, while the shared net lies on the outer stripes, so neighbouring
finger pairs of either device share diffusion. In one row the finger pairs form a palindrome, ABBA in pairs
for four fingers a side. In two rows each row holds half of every device's fingers and the second row swaps A
and B, so eight fingers a side give ABBA over BAAB and four give AB over BA. The centroids of A and B then
coincide in x, and for two rows in y.

==============  ========  =========================================================================
Key             Default   Meaning
==============  ========  =========================================================================
generator       required  ``pair``
cell            required  the cell's name, equal to the parameter file's name
device          required  ``nfet_01v8`` (rail VSS, ptap ring) or ``pfet_01v8`` (rail VDD, ntap ring in n-well)
w               required  finger width in um, at least 0.42, on the 0.005 um grid
l               required  gate length in um, at least 0.15, on the 0.005 um grid
fingers         required  fingers of each device, a multiple of 4
shared          required  ``source`` for a differential pair, ``drain`` for a pair with separate sources
rows            1         1 for one interdigitated row, 2 for two cross-coupled rows
dummies         1         dummy fingers at each row end, at least 1
tap_pitch       1.0       the ring's largest tap contact pitch in um, at least 0.69
==============  ========  =========================================================================

The subcircuit's ports are the device nets, the gates, the shared net and the rail, in this order.

=========  ==========================  ===========================================
Shared     Ports                       Devices
=========  ==========================  ===========================================
source     DA DB GA GB S and the rail  A drains to DA, B to DB, both sources on S
drain      SA SB GA GB D and the rail  A has its source on SA, B on SB, both drains on D
=========  ==========================  ===========================================

Every body is on the rail, for a pFET through the n-well that the ntap ring closes. Because the outer stripes
of the devices carry the shared net, which is not the rail, the dummies stand on their own pieces of diffusion
at each row end, 0.27 um from the devices, with gate, source and drain on the rail.

The two gate nets cannot share a poly bar. A's gates run down to a bar below the row and B's gates up to a bar
above it, each bar a poly spacing past the ends of the other device's gates. So every A finger sees the
surroundings of a B finger mirrored top to bottom, and in two rows, which are mirror images of each other,
each device has half its fingers in either orientation. Each bar has one contact, strapped on metal1 to its
gate bus. The shared net's stripes run down on local interconnect to their bus below the row, and the
devices' own nets and the dummies' rail stripes run up to theirs.

=============  ===============================================================================
Side           Buses, from the row outwards
=============  ===============================================================================
below the row  GA, then the shared net
above the row  GB, A's own net, B's own net, then the rail
=============  ===============================================================================

In two rows the buses above the first row are shared, and the second row's outer side repeats GA and the
shared net, with a GB bus of its own next to it. Vertical metal1 bars outside the ring join the repeated
buses: GB nearest to the ring and GA outside it on the left, the shared net on the right. The second row also
sits one finger pitch to the right of the first, because otherwise the stripes of A's own net in one row and
of B's own net in the other would meet on local interconnect between the buses.

Example
~~~~~~~

``primitives/npair_w8_l2.params``::

    generator pair
    cell      npair_w8_l2
    device    nfet_01v8
    w         2.0
    l         2.0
    fingers   4
    shared    source
    rows      1
    dummies   1
    tap_pitch 1.0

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

Placement record
----------------

Each cell carries its placement as string properties, which later checks read from the ``.mag`` file.

=====================  ====================================================================
Property               Contents
=====================  ====================================================================
tunrung_generator      the generator's name
tunrung_fingers        each finger from left to right, row by row, as its owner and its centre x in nm
tunrung_fingers_y      the same fingers in the same order, as their owner and their centre y in nm
tunrung_ring           the ring's name, tap kind, pitch in nm and the owners it encloses
tunrung_parameters     the parameter dictionary the cell was built from
=====================  ====================================================================

Magic refuses a command longer than 2048 characters, which the record of about 150 fingers or more would
need. A property value longer than 1900 characters is therefore split at list elements into numbered parts,
such as ``tunrung_fingers_1`` and ``tunrung_fingers_2``, and the unsplit name is then left out, so that a reader
that knows only the unsplit name finds no record rather than part of one. ``tunrung::fingers::read_record``
joins the parts and fails on a missing or repeated part.

``checks/placement.tcl`` reads both records and fails when they name different fingers, when fewer than two
matched devices remain after the dummies, or when the centroids of matched devices differ by more than the
5 nm grid in x or in y.

Every planned coordinate lies on the 5 nm grid, and ``tunrung::draw::rect`` refuses any other, because Magic
would snap it when it paints. A gate length that is an odd multiple of 5 nm puts the gate centres half a step
off the grid; they appear so in the record, while the dummy gate contacts sit on the nearest grid point and
their poly pads grow by the missing half step. Neighbouring dummy gates share one poly pad, since two pads of
0.33 um side by side would break the 0.21 um poly spacing below a gate length of 0.25 um. SPICE instances are
named after their owner and a count joined by an underscore, such as ``XOUT_1``, so that a device named like
another with a digit appended cannot repeat a name.

Cells
-----

Three mirrors and two pairs are built and listed in ``signoff/primitives.toml``, where each passes signoff's
drc, lvs, pex and lef checks. The sizes are those of the LEF from the build.

====================  =========  ======================  ===========  ==============================================
Cell                  Device     Fingers (w x l, um)     Size (um)    Use
====================  =========  ======================  ===========  ==============================================
mirror_1to1_2u        nfet_01v8  4 + 4 of 0.8 x 9.0      94.8 x 5.1   the specification's 1:1 mirror at 2 uA
mirror_1to1_2u_cross  nfet_01v8  4 + 4 of 0.8 x 9.0      58.1 x 7.9   the same mirror in two cross-coupled rows
pmirror_1to1_25n      pfet_01v8  4 + 4 of 2.5 x 9.0      95.2 x 7.1   a 1:1 pFET mirror near the ramp's 25 nA
npair_w8_l2           nfet_01v8  4 + 4 of 2.0 x 2.0      25.9 x 8.1   the comparator's folded nMOS pair, shared source
ppair_w100_l1         pfet_01v8  40 + 40 of 2.5 x 1.0    59.8 x 14.8  the two pFET source followers, shared drain, two rows
====================  =========  ======================  ===========  ==============================================

The 2 uA mirror is long and narrow so that it runs near strong inversion, where gm/I is low (8.3 /V at
tt) and the kit's threshold mismatch moves the current least. Its diode voltage is 0.77 V at tt. Both mirror
finger sizes lie inside one model bin of the kit, away from the bin edges at 1 and 3 um of width. The source
followers' 2.5 um fingers lie in the middle of the pfet_01v8 bin from 2 to 3 um of width. Their length of
1.0 um is the edge between the kit's length bins from 0.5 to 1 um and from 1 to 2 um.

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

The two-row form has the same devices. We measured both forms with ``signoff sim`` on the extracted netlists
at tt, the two-row form through copies of the bench and of the configuration that name
mirror_1to1_2u_cross, which are not committed. The seeds are the sample numbers.

============================================  ==============  ====================
Run                                           mirror_1to1_2u  mirror_1to1_2u_cross
============================================  ==============  ====================
signoff sim, 40 samples                       1.13 %          1.14 %
signoff sim, ``--samples 300``                0.95 %          0.98 %
============================================  ==============  ====================

Three hundred samples give the sigma to about 4 %, so the two forms do not differ beyond sampling.

Offset of the nMOS pair
~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/pair_offset.sp`` biases npair_w8_l2 as the comparator's folded first stage does. An ideal
2 uA source draws the tail current from S, both drains are held at VDD less 0.2 V, where the folding pFET
current sources hold them, and the gates sit at 1.15 V, the middle of the followers' output range at tt. A
servo splits a differential voltage across the gates until both drains carry 1 uA, and the bench prints
``offset_mv = 1000 (V(GB) - V(GA))``. That is the source in series with GA that stands for the mismatch, so
the figure is positive when A conducts more than B at equal gate voltages.

The kit models mismatch as a threshold shift per finger and nothing else, and a threshold shift refers to the
gate one to one, so the estimate needs no operating point. Each 2.0 x 2.0 um finger has a threshold sigma of
1.89 mV from the kit's delvto expression, and four fingers a side give 1.89 mV times sqrt(1/4 + 1/4), or
1.34 mV (``tclsh design/pair_sigma.tcl estimate``). The pair's and the mirror's estimates read the kit
through ``design/mismatch.tcl``, which stops when the kit draws a random value outside delvto.

==================================================================  ==========
Run                                                                 Sigma
==================================================================  ==========
hand estimate, design/pair_sigma.tcl                                1.34 mV
signoff run signoff/primitives.toml, extracted, tt, 40 samples      1.43 mV
signoff sim, pair_offset, schematic, tt, 40 samples                 1.10 mV
signoff sim, pair_offset, extracted, tt, ``--samples 300``          1.39 mV
==================================================================  ==========

The signoff figure lies 1.07 times above the estimate, inside the factor of 1.5 that ``make test`` checks
after each sign-off run. The schematic run draws other values for the same fingers, because the extracted
netlist lists them in another order, and lies 0.82 times the estimate. Three hundred samples, with the sample
numbers as seeds, give 1.04 times the estimate. The row's limit is 2 mV, the architecture's offset budget for
the comparator's first stage.

The unit tests in ``tests/pair_sigma.test`` check the bench's sense and scale. They run it on the schematic
at tt without mismatch, with a source planted in series with one gate, and require the planted value within
2 %. A 3 mV source at GA reads 3.000 mV, the same at GB reads -3.000 mV, and -20 mV at GA reads -19.999 mV.
The offset does not depend on the gate level. Moving the gates from 1.0 to 1.3 V in copies of the schematic
runs of samples 1 to 3, which are not committed, changed their offsets by at most 3 uV, or 0.3 %.
