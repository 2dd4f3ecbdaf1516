Primitive generators
====================

The generators are the Tcl package ``tunrung`` in ``generators/``. Each takes one parameter dictionary, plans
the cell as rectangles on Magic's sky130A layer types, paints the plan in Magic batch mode and writes three
views into ``build/``:

=======================  ==================================================================
View                     Contents
=======================  ==================================================================
build/mag/CELL.mag       the layout, with the placement record as cell properties
build/spice/CELL.spice   a subcircuit written from the parameters, one line per finger or unit
build/lef/CELL.lef       the LEF abstract that Magic writes from the labelled ports
=======================  ==================================================================

No cell of the kit's device generator or of any kit library is placed. The rule values the generators use
stand in one place, ``generators/rules.tcl``. Sign-off judges the built cells. The unit tests also run
Magic's DRC on a fixed set of mirrors, pairs and arrays beside the signed-off cells. The MiM arrays and the
wide-finger pairs and mirrors of *Taps and latch-up* are checked in Magic's full style, the other mirrors,
pairs and resistor arrays in its default style, which leaves out the latch-up rules.

Building a cell
---------------

A primitive is one parameter file in ``primitives/``, named after its cell. ``make`` builds every one of them.
To build one cell alone, run Magic with the kit's magicrc::

    TUNRUNG_PARAMETERS=primitives/mirror_1to1_2u.params \
        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        generators/build_cell.tcl

Inside Magic the package loads with ``package require tunrung`` once ``generators/`` is on ``auto_path``,
and ``tunrung::build FILE BUILD`` builds the views of one parameter file. ``tunrung::plan DICT`` only plans,
and also works in plain tclsh, which is how the unit tests use it. ``build_cell.tcl`` builds into the folder
named by ``TUNRUNG_BUILD`` when it is set, which is how the tests build into a scratch folder.

A parameter file holds one key and its value on each line. Lines that begin with ``#`` are comments, a
braced value such as a finger list may run over several lines, and a UTF-8 byte-order mark at the start is
ignored. A key given twice, a key without a value or a brace that never closes stops the build with the
file's path and the line.

What a failed build leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~

A failed build leaves nothing. The build first removes the cell's views of an earlier build, then writes
the three new views into a staging folder, ``build/CELL.staging``, and moves them into place once all three
are written. When any step fails it removes what it had written, so no stale or partial ``.mag``, ``.spice``
or ``.lef`` of the cell stays in ``build/`` for sign-off to pick up. Magic exits with status 0 after an
error in a script that it runs, so ``build_cell.tcl`` catches every error and exits with status 1 itself.
The Makefile also removes the cell's views when Magic fails or leaves one of them out. Every error message
begins with the parameter file's path as the build was given it and names the key.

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
w               required  finger width in um, 0.42 to 100, on the 0.005 um grid
l               required  gate length in um, 0.15 to 100, on the 0.005 um grid
fingers         required  device names and finger counts, input first, such as ``{IN 4 OUT 4}``
dummies         1         dummy fingers at each row end, at least 1
                          (a row holds at most 256 fingers, dummies included)
tap_pitch       1.0       the ring's largest tap contact pitch in um, 0.69 to 30 (*Taps and latch-up*)
rows            1         1 for one row, 2 for two cross-coupled rows
gates           none      one device other than the input and the net its gates go to, such as
                          ``{OUT GATE}``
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

A gate net of its own
~~~~~~~~~~~~~~~~~~~~~

With ``gates {OUT GATE}`` the fingers of OUT take their gates from the port GATE, while the input and any
other device keep theirs on the input. The mirror law bench needs this, because it plants a source between the
two gates of the extracted cell. The subcircuit's ports are then the devices, the gate net and the rail, such
as ``IN OUT GATE VSS``, and the OUT instances read ``XOUT_1 OUT GATE VSS VSS``.

The gated fingers join a poly bar of their own between the row and the buses, a poly spacing past the ends of
the other gates, and the input's bar moves as far below the row, since it now passes under the ends of the
gated fingers. Every stripe's local interconnect runs up to the buses, so no stripe is free to take the gated
bar's contact. The contact therefore sits over the middle of the gated finger nearest to its device's centroid,
and a metal1 strap takes it down across the row to the GATE bus, which lies below the input's bar. That
contact has to clear the stripes on both sides on local interconnect, which needs a gate length of at least
0.55 um. In two rows each row has its GATE bus on its outer side, and a vertical metal1 bar outside the ring on
the right joins the two. A mirror without the key is drawn as before, and the committed views of the other
cells did not change when the key was added.

A bad value stops the build with the file and the key, for example ``the key 'gates' gives OUT the gate net
vss, which is the rail VSS``. The gate net may not be the rail, the input, another device or the dummies'
name, in any case, and the device must be one of ``fingers`` other than the input, whose gates are its drain.
The probe cases ``tests/cases/mirror_probe/gates_*.params`` show each kind.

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
    rows      2

A bad dictionary stops the build with an error that names the file and the key, for example
``primitives/mirror_1to1_2u.params: the key 'w' (0.415 um) is below the kit's minimum of 0.42 um for
nfet_01v8``. The probe cases in ``tests/cases/mirror_probe/`` show each kind of bad input.

Limits
~~~~~~

Lengths are decimal numbers of micrometres, such as ``0.8``, ``.8`` or ``8e-1``. A hexadecimal, infinite or
NaN value is refused. The grid test reads the digits as they are written, so ``0.8003`` is off the grid
however it rounds in binary. Counts are whole numbers in decimal digits, and ``010`` is ten, not octal
eight.

The largest w and l, 100 um for both devices, are the upper edges of the kit's model bins in the tt model
files ``sky130_fd_pr__nfet_01v8__tt.pm3.spice`` and ``sky130_fd_pr__pfet_01v8__tt.pm3.spice``, which
``libs.tech/ngspice/corners/tt.spice`` includes. The ss, ff, sf and fs files have the same largest and
least edges. The test
``tests/parameters.test`` reads the tt files and checks that their bins cover every size from the least w and
l up to these without a gap.

A row holds at most 256 fingers, dummies included, so that a mistyped count stops at once instead of
painting for hours. The build time grows faster than the row. In Magic batch on our build machine, a mirror of
128 fingers of 100 x 100 um in a ring of 0.69 um pitch took 131 s, and one of 256 such fingers, the largest row
allowed, took 617 s. A row of 256 fingers of the least size took 0.8 s. Each was measured once.

For the pair and the mirror, the ring's tap pitch is at most 30 um, twice the latch-up rules' reach, so that
the ring reaches all diffusion between its contacts. A larger pitch is refused, for example ``the key
'tap_pitch' (30.005 um) is above 30 um: the ring's contacts would leave diffusion between them more than 15 um
from a tap (LU.2, LU.3)``. Wide fingers need no bound of their own, since the generators place tap stripes in
the rows wherever the ring does not reach (*Taps and latch-up*).

SPICE and netgen do not tell upper from lower case, so two device names that differ only in case, or a
device named after the rail in any case, are refused. Instances are named after their device, an underscore
and a finger number, such as XIN_1, so OUT and OUT1 give XOUT_11 and XOUT1_1 apart. Only the name ``DUMMY``,
in any case, is kept for the dummies. A device named after the other supply, such as VSS in a
pFET mirror, is an ordinary signal port, and its LEF pin has USE SIGNAL. Only the rail has USE GROUND or
USE POWER.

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
tap_pitch       1.0       the ring's largest tap contact pitch in um, 0.69 to 30 (*Taps and latch-up*)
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
at each row end, 0.27 um from the devices, with gate, source and drain on the rail. The devices' outermost
fingers therefore end at a diffusion edge. In one row both of them belong to A, while in two rows each device
has the end fingers of one row.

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

In two rows the second row is the first one's mirror image about the buses between them, which both rows
share. The second row has a GB bus of its own on that side, next to it, and repeats GA and the shared net on
its outer side. Vertical metal1 bars outside the ring join the repeated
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

Capacitor array
---------------

The cap_array generator draws square units of the kit's cap_mim_m3_1 in rows and columns, inside one or more
rings of dummy units and a ptap guard ring. A unit's top plate is the MiM layer over its metal3 bottom plate,
and a contact takes it up to metal4. Every unit, active or dummy, has the same plate, the same metal3 stubs on
its four sides and the same top-plate pad in the middle of one edge, so each active unit has units of the same
kind on all sides. The units stand 2.4 um apart. Where two neighbours' stubs belong to different nets they stop
a cut apart, and the gap still keeps the 1.34 um of rule capm.11 between a plate and unrelated metal3. The gap
also holds two metal4 lanes of 0.6 um.

==============  ========  =========================================================================
Key             Default   Meaning
==============  ========  =========================================================================
generator       required  ``cap_array``
cell            required  the cell's name, equal to the parameter file's name
device          required  ``cap_mim_m3_1``
unit            8         side of a square unit in um, 2 to 30, a multiple of 0.01
rows            required  rows of active units, 1 to 16
columns         required  columns of active units, 1 to 16
groups          required  names and unit counts of at most two groups, summing to rows x columns,
                          such as ``{TOP 16}`` or ``{A 8 B 8}``; each name is a top-plate port
bottom          BOTTOM    the port of the bottom plate that every active unit shares
rail            VSS       the net of the dummies, the metal3 frame and the ring
dummies         1         rings of dummy units around the active units, 1 to 3
tap_pitch       1.0       the ring's largest tap contact pitch in um, at least 0.69
==============  ========  =========================================================================

Units pair off through the array's centre, so every group has its centroid at the centre. The pairs are
handed out from the corners inwards, each to the group of its checkerboard colour while that group has pairs
left, so two equal groups on 4 x 4 form a checkerboard. A group with an odd count needs the centre unit, which
only an array with odd rows and odd columns has. Other counts are refused, for example
``the key 'groups' gives A 7 units, an odd count that no arrangement of 4 x 4 units can centre, as the array
has no centre unit``.

An active unit takes its top plate from its pad on a metal4 tab to a lane in the gap beside its row. The tabs
of the first group point away from the array's middle and those of the second towards it, so the two groups
never cross, and with an even number of rows each group's tabs and lanes are point-symmetric about the centre.
Each group's lanes meet on a spine outside the ring, the first group's on the right and the second's on the
left. The bottom plates of the active units join on metal3 across the gaps. BOTTOM leaves the array on metal2
through the middle gap of the lower dummy rows and comes back up to a metal3 pad outside the ring, because a
metal3 lead there would come within 1.34 um of a dummy's plate. A dummy ties its pad to its own bottom plate.
The dummies' metal3 reaches a metal3 frame on the rail, which meets the ring at its four corners.

The top-plate contact is 0.72 um square, the smallest that Magic fills with 2 x 2 via3 cuts, so one bad cut
cannot open a unit. It lies 0.08 um inside the plate, the kit's least enclosure, and its metal4 pad covers
0.83 um2 of each plate. A strap over the whole plate would cost capacitance in the extraction. Magic's sky130A
extraction orders the MiM layer after metal5, so it does not shield metal4 from the bottom plate and counts
metal4 over a plate at the metal4 to metal3 overlap value of 84 aF/um2. In silicon the top plate lies between
them. With straps over the whole plates, ramp_cap's extracted netlist held 109.7 fF between TOP and BOTTOM
beyond its units, and with the pads it holds 29.5 fF. Nearly all of the rest comes from the lanes and tabs
beside the bottom plate's stubs. Both figures come from the netlist of signoff's pex check, before and after
the change to the pads. The pads bring the top plate's contact from about 361 cuts down to 4, about 0.85 Ohm a
unit at the kit's typical 3.41 Ohm a cut, which the ramp's tens of nA never notice.

The unit's bounds of 2 and 30 um are the wmin and wmax that the kit's device generator gives cap_mim_m3_1 in
``sky130A.tcl``. The model card has no size bins, and Magic's rule capm.1 alone would allow 1 um. The side is a
multiple of 0.01 um so that every unit's centre lies on the 5 nm grid. Rows and columns stop at 16, since
signoff's notes give 2 to 3 minutes of extraction for 256 MiM units, and two groups is the most that the
lanes on both sides of a row can carry without crossing.

The subcircuit holds one line per unit, top plate first, with no multiplier::

    XTOP_1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=8 l=8
    XDUMMY_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

LVS drops the dummies as shorted devices. A bad key stops the build in the same way as for the mirror, for
example ``the key 'unit' (1.995 um) is outside the kit's 2 to 30 um for cap_mim_m3_1`` or ``the key 'device'
names an unknown capacitor 'nokit_cap' (known: cap_mim_m3_1)``. The bad files in ``tests/cases/cap_array/``
show each kind.

Neighbourhoods are the same for every active unit only up to the wiring in the gaps. The lanes of the outer
active rows run past the dummy columns at the sides, and an active unit next to a dummy row sees a lane of the
rail where an inner unit sees one of its group. An odd middle row tabs the first group north, and the spines
stand on one side each.

``primitives/ramp_cap.params``::

    generator cap_array
    cell      ramp_cap
    device    cap_mim_m3_1
    unit      8
    rows      4
    columns   4
    groups    {TOP 16}
    bottom    BOTTOM
    rail      VSS
    dummies   1
    tap_pitch 1.0

Resistor array
--------------

The res_array generator draws equal units of the kit's res_xhigh_po side by side in one row, with dummy units
at both ends and a ptap guard ring around the row. A unit is a vertical bar of Magic's xres body with a
2.16 um contact area at each end. The units stand 0.48 um apart, the poly.9 spacing of the kit's KLayout
deck. Every unit has the same body, the same end contacts and the same strip of local interconnect from each
end out to the outermost metal1 bus on its side, so the units differ only in where their metal1 contact sits
on that strip. The dummies are drawn the same way with both ends on the rail.

==============  ========  =========================================================================
Key             Default   Meaning
==============  ========  =========================================================================
generator       required  ``res_array``
cell            required  the cell's name, equal to the parameter file's name
device          required  ``res_xhigh_po``
w               required  one of the kit's widths, 0.35, 0.69, 1.41, 2.85 or 5.73 um
l               required  the model's length in um, 0.51 to 500
units           required  active units, 1 to 64
wiring          required  ``series`` or ``parallel``
ends            required  the two end ports, the top end first, such as ``{VIN VSS}``
taps            none      series only: tap ports and the number of units between each and the last end,
                          such as ``{OUT 1}``
dummies         1         dummy units at each row end, 1 to 4
rail            VSS       the net of the dummies, the substrate terminal and the ring
tap_pitch       1.0       the ring's largest tap contact pitch in um, at least 0.69
==============  ========  =========================================================================

In series the units form a chain from the top end to the bottom end, turning at every unit, and the taps cut
it into sections. The sections are placed in common centroid along the row. When at most one section has an
odd count a palindrome does that, and the divider's five units with a tap one unit above VSS become VIN-OUT,
VIN-OUT, OUT-VSS, VIN-OUT, VIN-OUT between the dummies. Otherwise a depth-first search of at most 100,000 steps
looks for an order, which finds 3, 3 and 1 units in a row of 7. Sections that cannot share one centre are
refused, for example ``the keys 'units' and 'taps' give sections of 3 and 1 units, which cannot share one
centre in a row of 4``. In parallel every unit runs from the top end to the bottom end.

The nets between units, the signal ports and the rail each have a metal1 bus above and below the row, from
the row outwards in that order, and nets whose spans do not overlap share a track. The signal buses run
across the ring, and the rail's bus lands on the ring at both sides. The nets between units are named n1, n2
and so on, and those names are kept from the ports.

Magic extracts a body of length L as l = L + 0.16 um, the offset of its device line for these models, so the
generator draws the body 0.16 um shorter than the key l, and the schematic and the extraction agree. Magic
writes no w for these devices. The width shows only in the model, such as
``sky130_fd_pr__res_xhigh_po_1p41``, which Magic gives any body from 1.40 to 1.42 um wide. The kit's width
subcircuits take w and l on an instance in ngspice. The least l of 0.51 um gives a body of 0.35 um, the least
width of xres in either direction. The most, 500 um, is our choice, since a longer resistor is better drawn as
more units in series. A test reads the kit's model folder and checks the generator's list of widths against
the files there.

The subcircuit holds one line per unit in chain order, then the dummies::

    XR_1 VIN n1 VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=54.125
    XDUMMY_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=54.125

A width that is not the kit's stops the build with ``the key 'w' (1 um) is not one of the kit's res_xhigh_po
widths (0.35, 0.69, 1.41, 2.85, 5.73 um)``, and a device other than res_xhigh_po, such as the made-up
nokit_res, with ``the key 'device' names 'nokit_res', which res_array does not draw (it draws
res_xhigh_po)``. The bad files in ``tests/cases/res_array/`` show each kind.

``primitives/divider.params``::

    generator res_array
    cell      divider
    device    res_xhigh_po
    w         1.41
    l         54.125
    units     5
    wiring    series
    ends      {VIN VSS}
    taps      {OUT 1}
    dummies   1
    rail      VSS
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
corner contacts cannot always keep every contact a contact pitch from the next. The pair and the mirror bound
the pitch from above as well (*Limits*).

Taps and latch-up
-----------------

The kit's latch-up rules LU.2 and LU.3 ask that every n-diffusion lie less than 15 um from a p-tap and every
p-diffusion less than 15 um from an n-tap. Magic checks them only in its full DRC style ``drc(full)``, not in
the default ``drc(fast)``. The kit's Magic technology file grows every tap contact by 14.915 um and flags the
diffusion left outside, the channels under the gates excepted, so a contact of 0.17 um reaches 15 um from its
centre along x and along y. The generators keep this reach in ``generators/rules.tcl`` as ``latchup_reach``.

The guard ring's contacts stand at most the tap pitch apart, so with the pitch within its bound (*Limits*) the
ring reaches everything within 15 um of its centre line. The ring runs along the rows, so it alone reaches a
row only while the row is low enough. With the buses of a mirror without ``gates`` and of any pair, that holds
up to a finger width of 24.32 um for a pair in one row, 12.66 um for a pair in two rows, whose inner halves
face the shared buses, and 26.13 and 13.835 um for a mirror in one and in two rows. Up to these widths no row
takes a tap, whatever l and the finger count. Past them, a row takes taps once it is long enough that its
middle lies more than 15 um from the ring's left and right sides.

Beyond them the generators place tap stripes in the rows. After planning the rows and the ring, the generator
finds every stripe of source or drain diffusion that the ring does not reach and adds taps until every stripe
is reached. A tap stripe is a column of tap diffusion 0.41 um wide and as tall as the row, p-tap in an nFET row
and n-tap in a pFET row inside the ring's n-well, with one contact along its height. It stands between two
gates, 0.27 um (diff/tap.3) from the diffusion on either side. The diffusion is cut there, and the stripe that
it cuts becomes two end stripes of the same net. A tap beside a dummy joins the dummies' local interconnect
above the row, and any other runs up to the rail's bus on local interconnect, so every tap is on the ring's
net. A tap widens the row by 1.24 um, or by 0.68 um where the diffusion was already cut.

Every row of a cell takes the same tap places, symmetric about the row's middle. A one-row palindrome stays
mirror-symmetric about its centre, and in two rows every gate of the second row keeps its offset from the same
gate of the first row, so the devices' centroids still coincide in x and y. Places that cut no device's own net
come first: the common stripes between finger pairs, the dummies and the row's ends. From the row's left end,
each step adds the symmetric pair of places that reaches furthest past the first stripe out of reach. A tap
cuts a device's own net between its two gates only where no other place reaches a stripe, which happens once
the finger pitch, l plus 0.29 um, passes about 14 um. In a pair in two rows, whose second row stands a finger
pitch to the right, long fingers also put the outermost dummies out of the ring's reach, and taps then stand at
both ends of every row. There the rail stripes of the dummies in both rows meet on the rail's bus, and a tap
among the dummies would shift one row's stripes against the other's. Where the shift would leave two of them
less than 0.36 um apart, an mcon and its spacing (mcon.2), the tap widens its gap to a whole number of finger
pitches.

A cut changes the stress on the fingers beside it, and the devices need not have the same number of fingers
beside a cut. The symmetric places keep each device's centroid, not its surroundings. No primitive of the
project needs a tap. The layout check reads the tap stripes as tap diffusion inside the ring and judges rings,
dummies and centroids as for any other cell.

``tests/layout.test`` runs Magic's full DRC on seven wide-finger pairs and mirrors, from 20 x 10 um to
100 x 100 um fingers. ``tests/latchup.test`` runs it on the cases in ``tests/cases/latchup/``, chosen at the
edges above and beyond them:

======================================  ==========================================  =========
Cases                                   Cell                                        Tap places
======================================  ==========================================  =========
pair_two_rows_w12, _w14                 pFET pair, l 10 um, 8 a side, two rows      0, 5
mirror_one_row_w24, _w26, _w28          nFET mirror, l 10 um, IN 8 OUT 8, one row   0, 0, 7
mirror_two_rows_w12, _w14               pFET mirror, l 10 um, IN 8 OUT 8, two rows  0, 3
pair_one_row_edge_in, _past             w 24.32 and 24.325 um, nFET, one row        0, 7
pair_two_rows_edge_in, _past            w 12.66 and 12.665 um, pFET, two rows       0, 5
mirror_one_row_edge_in, _past           w 26.13 and 26.135 um, nFET, one row        0, 7
mirror_two_rows_edge_in, _past          w 13.835 and 13.84 um, pFET, two rows       0, 3
pair_dummies_two_rows                   nFET pair, 16 x 0.6 um, 26 dummies          2
pair_long_gates_two_rows                nFET pair, 16 x 20 um, two rows             11
mirror_gated_two_rows                   pFET mirror, ``gates {OUT G}``, two rows    2
tap_pitch_at_bound                      a row of 0.42 um fingers, tap pitch 30 um   0
tap_pitch_past_bound and the mirror's   a pair and a mirror at 30.005 um            refused
======================================  ==========================================  =========

Each case that builds passes Magic's full DRC. The test also checks that the taps stand only where the ring
does not reach and are symmetric, that the centroids coincide, that a pFET row takes n-taps and an nFET row
p-taps, and that the layout check passes two of the cells with taps. With their tap stripes taken out, h09 and
the four cases just past an edge fail LU.2 or LU.3 and no other rule, so the generators' reach agrees with
Magic's to the 5 nm grid at each of the four edges above. At each edge, plans with l of 0.15, 1 and 100 um and
4 or 32 fingers a side take no taps. The cases just past the tap pitch's bound would pass DRC, since their
actual contact spacing stays below 30 um, and they are refused all the same. The unit tests run no LVS. Sign-off runs LVS on
the signed-off cells, none of which has a tap.

Layout check
------------

``checks/layout.tcl`` checks every pair, mirror, MiM array and resistor array instance in a layout from what
Magic extracts, because an R and C extraction cannot see a missing ring or dummy or a shifted finger. It
reads the layout and not the placement record below, and it is the gate on placement.
``checks/placement.tcl`` stays as a quick check of the record. For each ``.mag`` file it runs Magic in batch
mode with the kit's magicrc, extracts the cell and its subcells, and walks down the hierarchy through the
``use`` lines of the extraction. A cell whose ``tunrung_generator`` property is ``mirror``, ``pair``,
``cap_array`` or ``res_array`` is an instance to check, whatever cell it is placed in. The property names
the kind and nothing of the placement. Magic flattens each such cell and extracts the flat copy, and the
check reads from it each device's model, its gate, diffusion and body nets, and the tiles of its gate and
of the tap diffusion around it. A finger's position is the area centroid of its gate. Magic saves a cell at the coarsest grid its paint
allows, so the check scales the flat layout to Magic's internal units from its ``magscale`` line.

The check applies three rules to each pair and mirror instance.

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

A ``cap_array`` cell holds only cap_mim_m3_1 units and a ``res_array`` cell only res_xhigh_po units. Any other
device fails the instance. A unit's position is the centre of the box around its body, the MiM layer with its
contact or the resistor's poly between its two contacts. A unit is a dummy when its two pins are on one net,
which are the two plates of a MiM unit and the two ends of a resistor. At least one unit must be active, and
a closed ptap ring must enclose every unit, judged as for the fingers above.

For a MiM array, the distinct centres in x make the columns of a grid and the distinct centres in y its
rows. Every position of that grid holds exactly one unit, and every unit on the grid's outer ring is a
dummy. A missing dummy therefore shows as an empty position, and a unit that sits off its column, even by
one 5 nm step, adds a column with empty positions. The failure names the position by its row, counted from
the bottom, and its column, counted from the left. For a resistor array, each row of units whose bodies
overlap in y has a dummy at both ends.

Every unit of an array, active or dummy, must also have the size that its cell's ``tunrung_parameters``
property gives. Signoff's LVS merges parallel MiM units and series resistors before it compares sizes within
1 %, so one short unit among the 16 of ramp_cap passes it. The check first hands the property to the
generator, and a cell without the property, or with one that the generator refuses, fails with the
generator's message. A MiM unit's w and l must both equal the key ``unit``, 8 um by default. A resistor's l
must equal the key ``l``. Magic extracts the body length between the two contacts and writes it to SPICE
with the offset of its ``parameters`` line for the model, 0.16 um, and the check adds the same offset from
the extraction. Magic writes no w for a resistor, so its model must be the kit's model for the key ``w``,
such as ``sky130_fd_pr__res_xhigh_po_1p41``. Magic gives that model to any body from 1.40 to 1.42 um wide,
so the check also compares ``w`` with the width of the painted body, its area over the extracted body
length. Two sizes agree when they differ by no more than 0.5 nm. The extraction counts sizes in whole
internal units of 5 nm, so this only absorbs rounding and one grid step fails. A failure names the unit by
its position and gives its size and the size of the parameters.

The two pins of every dummy must be on the rail that the key ``rail`` names, VSS by default. A dummy whose
pins share any other net fails, and the failure names that net.

To check built cells, run ::

    tclsh checks/layout.tcl build/mag/*.mag

It prints a line for each instance with its place in the hierarchy (the top cell, then the instance names
down to it) and its cell, either ``pass`` with what it judged or one ``FAIL`` line for each broken rule. For a
pair or mirror it gives the finger count and the centroid spreads, for an array the units,
the unit size, the grid or rows, the dummies with their net and the active units. For the ramp capacitor and
the divider it prints these lines, wrapped here ::

    ramp_cap (cell ramp_cap): pass, 36 MiM units of 8.000 x 8.000 um in a grid of 6 columns and 6 rows,
    20 dummies with both plates on VSS, 16 active
    divider (cell divider): pass, 7 res_xhigh_po units of w = 1.410 um and l = 54.125 um
    (sky130_fd_pr__res_xhigh_po_1p41) in 1 row, 2 dummies with both ends on VSS, 5 active

A unit of ramp_cap drawn 8 x 7.5 um about its own centre gives ::

    lc_ramp_short (cell lc_ramp_short): FAIL: the MiM unit at x = 24.800 um, y = 24.800 um is
    8.000 x 7.500 um, not the 8.000 x 8.000 um of the parameters

The check exits with status 1 when an instance fails and also when it cannot check a file. That
covers a missing or unreadable file, Magic or the kit's magicrc not found, a line from Magic that is not one
it prints in a good run, a line of the extraction or the flat layout that the check cannot read, and a file
with no pair, mirror, cap_array or res_array instance. ``make test`` runs it on every cell in ``build/mag``
after the unit tests. Its work files go to ``build/layout_check/CELL/``. One of the built mirrors takes
about 0.4 s.

The check judges each instance's own cell with its subcells, so paint that a parent cell draws over an
instance is not seen. It takes rows to run along x in the cell's own coordinates, as the generators draw
them.

Tests
~~~~~

``tests/layout_check.test`` paints mirrors and pairs of 1 x 1 um fingers, four a device, changes their plans
before painting, and runs the check on the saved layouts. For the arrays it draws its own small cells: a
3 x 3 grid of 2 um MiM units with the centre active, and a row of 0.69 x 2 um res_xhigh_po units, each
inside a ptap ring. For the unit sizes it also paints ramp_cap and the divider from their parameter files
and changes single units before painting.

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
mim-clean                               the 3 x 3 MiM grid as drawn                          pass
mim-left-dummy-missing                  the middle unit of the left column left out          fail
mim-corner-dummy-missing                the upper right unit left out                        fail
mim-dummy-wired                         the lower left dummy's plates on two nets            fail
mim-dummy-moved-5                       a bottom dummy moved 5 nm to the right               fail
mim-no-active, mim-no-ring              the centre unit wired as a dummy, or no ring         fail
res-clean                               a row of a dummy, three units and a dummy            pass
res-left-dummy-missing                  the left dummy left out                              fail
res-right-dummy-wired                   the right dummy's ends on two nets                   fail
res-no-dummies, res-no-ring             both dummies left out, or no ring                    fail
ramp-cap-clean, divider-clean           ramp_cap's and the divider's parameters              pass
ramp-cap-unit-7.5                       an active unit of 8 x 7.5 um about its centre        fail
ramp-cap-dummy-7.995                    a dummy 5 nm narrower                                fail
ramp-cap-active-8.005                   an active unit 5 nm wider                            fail
divider-unit-long, -short               a unit's body 5 nm longer or shorter                 fail
divider-unit-0p69                       a unit drawn 0.69 um wide                            fail
divider-unit-1.415, -1.405              a unit 5 nm wider or narrower, still the 1p41 model  fail
res-dummy-off-rail                      the right dummy's ends off the ring, on SPARE        fail
divider-other-rail, mim-other-rail      parameters that name the rail VDD or GND             fail
mim-unit-not-default                    2 um units, parameters without the key unit          fail
mim-no-parameters                       no tunrung_parameters property                       fail
res-garbled-parameters                  parameters with l given as 2.16um                    fail
res-unbalanced-parameters               parameters with an open brace                        fail
expected-*                              the parameters' reading on good and broken input     as named
spice-size-*                            SPICE sizes from the parameters line's terms         as named
same-size-*                             sizes 0.5, 0.6 and 5 nm apart, in both orders        as named
array-*                                 an nfet, a cap_mim_m3_2, a res_high_po, a resistor   fail
                                        with one end, or no unit in an array's extraction
missing-file, unreadable-*              no file, three broken files, a missing subcell       fail
no-instance, no-arguments               a cell of poly only, or no file named                fail
no-magic, no-kit                        Magic not on the PATH, or PDK_ROOT unset             fail
ext-*, mag-*, manifest-*                the readers on good, broken and missing files        see below
magic-output-*                          a good run's lines, an unknown line, an error        pass, fail
enclosed-*                              closed, gapped, corner-only and no rings of squares  as named
======================================  ===================================================  ========

The reader cases read a good extraction, a good list of cells from the check's Magic side and a layout saved
at the coarser grid, and stop with an error that names the file, and the line where there is one, on a
missing extraction and on seventeen broken files. The failing cases also check that the message
names the instance and the rule. The nested-faulty case checks that the faulty instance is named by its place
under the parent cell.

Three planted faults in ``signoff/primitives.toml`` run the check on a built cell.

==========================  ================  ==============================================  =====================
Fault                       Cell checked      What the patch does                             The check must say
==========================  ================  ==============================================  =====================
mirror_finger_off_centroid  pmirror_1to1_25n  one-row palindromes repeat their first half     ``off centroid``
ring_removed                mirror_1to1_2u    the ring's tap diffusion and contacts left out  ``no closed ptap ring``
centroid_entry              npair_w8_l2       the one-row pair's last two finger pairs swap   ``off centroid``
==========================  ================  ==============================================  =====================

The first fault runs on the pFET mirror because the 2 uA mirror is built in two rows, whose 1:1 pattern
does not come from the palindrome, and the patched build checked that way still passes. No planted fault
moves the two-row pattern itself.

One planted fault in ``signoff/adc.toml`` runs the check on the ramp capacitor. Its patch applies to the
cap_array generator.

======================  ============  ===============================================  ===================================
Fault                   Cell checked  What the patch does                              The check must say
======================  ============  ===============================================  ===================================
ramp_cap_dummy_dropped  ramp_cap      the dummy unit in row 3 of the left column left  ``the dummy position at row 3 from
                                      out                                              the bottom, column 1 from the left``
======================  ============  ===============================================  ===================================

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

Magic refuses a command longer than 2047 characters, which the record of about 150 fingers or more would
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
mirror_1to1_2u        nfet_01v8  4 + 4 of 0.8 x 9.0      58.1 x 7.9   the specification's 1:1 mirror at 2 uA, two rows
pmirror_1to1_25n      pfet_01v8  4 + 4 of 2.5 x 9.0      95.2 x 7.1   a 1:1 pFET mirror near the ramp's 25 nA
npair_w8_l2           nfet_01v8  4 + 4 of 2.0 x 2.0      25.9 x 8.1   the comparator's folded nMOS pair, shared source
ppair_w100_l1         pfet_01v8  40 + 40 of 2.5 x 1.0    59.8 x 14.8  the two pFET source followers, shared drain, two rows
mirror_1to1_25n_gate  nfet_01v8  4 + 4 of 4.0 x 4.0      28.5 x 16.0  the mirror law cell, OUT gates on GATE, two rows
====================  =========  ======================  ===========  ==============================================

The 2 uA mirror's fingers are long and narrow so that it runs near strong inversion, where gm/I is low (8.3 /V at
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

We built this mirror in one row (94.8 x 5.1 um) and in two cross-coupled rows (58.1 x 7.9 um) and measured
both on the extracted netlists at tt with the seeds set to the sample numbers. Both meet the specification's
2 % limit and do not differ beyond sampling, so we keep the two-row form, whose aspect ratio is 7.4 against
18.7, as the signed-off mirror_1to1_2u. The one-row form is still drawn by ``rows 1``, as pmirror_1to1_25n is.

=====================================================================  ==========  ==========
Run                                                                    One row     Two rows
=====================================================================  ==========  ==========
hand estimate, ``tclsh design/mirror_sigma.tcl estimate``              0.94 %      0.94 %
``signoff run signoff/primitives.toml``, 40 samples                    1.13 %      1.14 %
``signoff sim signoff/primitives.toml mirror_match --samples 300``     0.95 %      0.98 %
=====================================================================  ==========  ==========

The one-row figures come from commit 046d272, where mirror_1to1_2u was the one-row form. The two-row figures
come from the configuration as committed now. The signoff figure is the sample deviation of 40 fixed-seed
samples, and ``make test`` checks after each sign-off run that it lies within a factor of 1.5 of the
estimate. It lies 1.21 times above it. Forty samples give the sigma itself to about 11 % and three hundred to
about 4 %, so most of that gap is sampling.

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

Mirror law
~~~~~~~~~~

*Models and Techniques for Temperature Robust Systems on a Reconfigurable Platform*, section 5.1, shows that
a subthreshold mirror with a fixed voltage between its gates scales its current ratio as A(T) = A0^(T0/T),
since A = exp(kappa dV / UT). The specification holds that law within 5 % at -40 and 125 C, with A0 and T0
at 27 C. The cell mirror_1to1_25n_gate is a 1:1 nfet_01v8 mirror whose OUT gates are the port GATE, in two
cross-coupled rows like mirror_1to1_2u.

The bench ``benches/mirror_law.sp`` drives 25 nA into IN, plants 20 mV from IN to GATE and holds the OUT
drain at the voltage of IN. It sets the temperature itself, as the divider's drift bench does, so that A0
comes from the same run and process draw, and prints ``a_room``, ``a_cold`` and ``a_hot`` with ``error_pct``,
the larger of the errors at -40 and 125 C. The three ratios are stretch rows with no limit, which puts them
in signoff's values.csv for the comparison below.

We chose the sizes for the law, not for matching. A length of 4 um is one of the EKV fit's lengths, and each
4 um finger is the fit's width, so the table's specific current applies to the cell as drawn. With equal
drains the output conductance does not enter, and at this length 100 mV more on the OUT drain raised A by
1.3 % at tt (2.0 % at 2 um) in a schematic run we made while choosing. The current of 25 nA is the level of
the ramp mirror, and it keeps both devices far into weak inversion. ``tclsh design/mirror_law.tcl estimate``
works the inversion coefficient from the EKV table at every process and temperature of the table, with the
output at its hand A, and finds 0.017 at most (the output at ss and -40 C). At 100 nA the law error at -40 C
grew to 2.3 % and at 400 nA to 3.5 % in the same schematic runs, as the slope falls towards moderate
inversion.

========================================================  ==========  ==========  ==========
Figure, ``signoff run signoff/primitives.toml``           tt          ss          ff
========================================================  ==========  ==========  ==========
error_pct, worst at -40 C                                 1.40 %      1.41 %      1.39 %
a_room, A at 27 C                                         1.6491      1.6485      1.6496
a_cold, A at -40 C                                        1.8773      1.8763      1.8782
a_hot, A at 125 C                                         1.4613      1.4610      1.4616
========================================================  ==========  ==========  ==========

The hand value of A at 27 C is exp(kappa 20 mV / UT) with the fitted kappa of nfet_01v8 at 4 um, tt and
27 C, 0.6859, which gives 1.6996. The simulated 1.6491 lies 0.970 times that. The hand form leaves out the
fall of the slope towards moderate inversion, which at the cell's inversion coefficient near 0.01 lowers A by
about 2 %, and the fit's own error at that point is 3.1 %. The comparison allows 10 %, while a doubled
exponent or a swapped sign would move A by a factor of about 1.65.

``make test`` runs ``tclsh design/mirror_law.tcl compare build/signoff/primitives/spec/values.csv`` after the
sign-off run. It works the law error of every corner from the three ratios in values.csv against the row's
limit, which it reads from ``signoff/primitives.limits.toml``, checks that the bench printed the same error
within 0.01 %, compares A at tt and 27 C with the hand value, and fails when an inversion coefficient lies
above 0.1. ``tests/mirror_law.test`` checks the comparison and the bench deck.

======================================  ===========================================================  ========
Case                                    Input                                                        Result
======================================  ===========================================================  ========
past-limit, past-limit-hot              a law error of 5.01 % at -40 C, or at 125 C                  fail
under-limit                             a law error of 4.99 % at -40 C                               pass
worst-first, worst-last                 errors of 4 and 3 % at -40 and 125 C, in both orders         as named
constant, inverted                      ratios equal to A0, or following A0^(T/T0)                   fail
bench-disagrees                         a printed error that is not the law error of its ratios      fail
values-*                                a missing file, a garbled number, a missing row or line,     fail
                                        a wrong unit, a line given twice, no lines
hand-just-*                             A 0.01 % inside or past 10 % of the hand value, either side  as named
hand-doubled-exponent, -swapped-sign    the hand value squared or inverted                           fail
inversion-past, inversion-at            an inversion coefficient of 0.1001 or 0.1                    as named
deck                                    the bench on the schematic at tt                             1.40 %
deck-mirror_law_unscaled                the bench with A0 in place of the law                        fail
deck-mirror_law_inverted                the bench with A0^(T/T0) in place of the law                 fail
deck-error-named, -no-figure, -garbled  an unknown cell, no error_pct, or error_pct = 1.4.2          fail
======================================  ===========================================================  ========

The two planted copies are the patches ``tests/faults/mirror_law_unscaled.patch`` and
``mirror_law_inverted.patch``. The test runs them on the cell's schematic at tt with the kit's combined models
in its own ngspice run, and ``signoff/primitives.toml`` has a fault entry for each, which must fail the row
spec:mirror_law on the extracted cell. The unscaled copy reads 13.84 % on the schematic at tt and 13.82 to
13.86 % in signoff's fault run at the three corners, and the inverted one 27.29 % and 27.26 to 27.32 %.

Column cells
------------

The ramp capacitor and the input divider are the first cells of the ADC column. They are cells of
``signoff/adc.toml``, the configuration of the column that uses them, because it carries them without failing
any row that is not pending. Signoff's drc, lvs, pex and lef checks pass on both, the core adc_core stays
listed without a layout, and the benches of both cells run at the configuration's three corners. Their rows
are ours and stand in ``signoff/adc.toml``. The sizes are those of the LEF from the build, and the areas are
signoff's figures.

=========  =========  ==========================================  ============  ==========  ==============
Cell       Generator  Units                                       Size (um)     Area (um2)  Ports
=========  =========  ==========================================  ============  ==========  ==============
ramp_cap   cap_array  16 of 8 x 8 um in 4 x 4, 20 dummies around  66.2 x 66.2   4382        TOP BOTTOM VSS
divider    res_array  5 of 1.41 x 54.125 um in series, 2 dummies  14.5 x 60.1   891         VIN OUT VSS
=========  =========  ==========================================  ============  ==========  ==============

Signoff's lvs merges parallel MiM units and series resistors before it compares sizes within 1 %. On copies
of the schematics, one ramp_cap unit of 8 x 7.5 um passed it, and so did one unit 2 % long among the four
divider units between VIN and OUT. The pending row ``adc:lvs:unit_sizes`` keeps that item open with a reason
that starts with 'tool:', and the layout check compares every unit's size instead.

All figures below come from ``make test`` on the configuration as committed, that is from
``signoff run signoff/adc.toml`` and the steps after it that compare the figures with the hand values, unless
a row of a table names another run.

Input divider
~~~~~~~~~~~~~

The divider takes the input down by five onto OUT with five equal units of 80 kOhm, the Item table's
5 x 80 kOhm. We sized the length in the combined models that signoff runs. There a unit is the sheet
resistance times leff / weff, with leff = l - 0.0592 um and weff = w - 0.056 um, plus two heads of 68.09 Ohm at
tt, and l = 54.125 um gives 79.997 kOhm. In the kit's ngspice library the same unit is about 77 kOhm. We chose
the 1.41 um width for its matching, about 0.53 % a unit where 0.69 um would give twice that, at 891 um2.

``benches/divider_transfer.sp`` sweeps VIN from 0.2 to 1.4 V in 5 mV steps and prints ``linearity_mv``, the
largest deviation of OUT from the straight line through its values at the ends of the sweep, times five, with
the ratio and the resistance at 0.8 V. ``benches/divider_drift.sp`` runs the same sweep at 27, -40 and 125 C in
one run and prints the largest change of the ratio from its 27 C value. It sets the temperature itself, over the
one that signoff gives the corner, because it needs the 27 C reference of the same process draw.

=================  =============================  ===============  ==================================================
Row                Figure                         Limit            Where
=================  =============================  ===============  ==================================================
divider_linearity  divider_transfer.linearity_mv  at most 0.47 mV  every corner at -40, 27 and 125 C
divider_drift      divider_drift.drift_pct        at most 0.1 %    every corner, at its own three temperatures
=================  =============================  ===============  ==================================================

The linearity row holds the divider to a tenth of an LSB referred to the input, because the resistor's voltage
coefficient bends the transfer directly into INL. The drift row bounds the ratio's change from 27 C, which adds
to the full-scale drift that the trim at 27 C cannot follow. Two stretch rows with no limit, divider_ratio and
divider_resistance, record the ratio and the resistance for the comparison with the hand values.

==========================================  ==========  ==========  ==========  ===================
Figure                                      tt          ss          ff          Hand value
==========================================  ==========  ==========  ==========  ===================
linearity, worst of the three temperatures  0.0916 mV   0.0916 mV   0.0916 mV   0.0916 mV at tt
drift from 27 C                             1.0e-5 %    1.0e-5 %    1.1e-5 %
ratio at 0.8 V                              0.20004     0.20004     0.20004     0.2, solved 0.20004
resistance at 0.8 V                         399.9 kOhm  459.7 kOhm  339.9 kOhm  400.0, 460.0, 340.0
==========================================  ==========  ==========  ==========  ===================

The bend comes from the model's substrate term, which lowers a unit's body by 0.0526 % for each volt that its
r1 pin stands above the substrate. The upper units stand higher and lose more, so OUT bows upwards. In the
extracted netlist every second unit is turned round, with r1 at the lower, upper, lower, upper and lower end
from VIN, and the bend is 20 % larger than with r1 at every lower end as in the schematic. ``tclsh
design/divider.tcl linearity NETLIST`` solves the chain from the model's terms and the extracted pin order,
and ``make test`` checks the figure at tt and 27 C within 0.5 %, and the ratio and the resistance at every
corner within 1 %. The hand value solves the kit's own equations, so it checks the bench, the pin order and the
referral to the input, not the model. A test runs the transfer bench on ideal resistors with a planted voltage
coefficient and reads 0.57766 mV against 0.57766 mV by hand, and another runs the drift bench with a planted
temperature coefficient and reads 7.6893 % against the same by hand.

The drift is near zero because the units share every coefficient. In the models that signoff runs,
res_xhigh_po also has no temperature coefficient at all (design review row 16).

The trim at 27 C absorbs the ratio's mismatch, so no row judges it. ``make test`` prints it after a run of
``signoff sim signoff/adc.toml divider_transfer --samples 40``. The estimate combines the body and head
mismatch terms of the combined models into 0.530 % a unit, and the ratio r of the bottom unit to the chain moves
by sqrt((1 - r)^2 + 4 r^2) of that.

=================================================================  ===========
Run                                                                Ratio sigma
=================================================================  ===========
hand estimate, ``tclsh design/divider.tcl estimate``               0.474 %
``make test``, extracted, tt, 40 samples                           0.430 %
``signoff sim signoff/adc.toml divider_transfer --samples 300``    0.450 %
=================================================================  ===========

The seeds are the sample numbers, 1 to 40 and 1 to 300. ``make test`` checks that the 40-sample figure lies
within a factor of 1.5 of the estimate.

Ramp capacitor
~~~~~~~~~~~~~~

``benches/ramp_cap.sp`` drives TOP with 1 V of AC at 1 MHz on 0.15 V of DC, holds BOTTOM and VSS on sources
of their own, and reads the capacitance between the plates and the parasitic from TOP to VSS from their
currents. The ptap ring ties the substrate to VSS. In the same deck 16 kit units of 8 x 8 um in parallel, with
no wiring, give the units alone. The architecture gives the array's capacitance no tolerance, and signoff runs
no bench that no row names, so the four figures are stretch rows with no limit: ramp_capacitance, ramp_units,
ramp_wiring and ramp_parasitic. ``make test`` then checks the units against the hand sum within 1 % at every
corner, and the parasitic against its estimate within a factor of 1.5.

The hand sum is 16 times each unit's area and perimeter terms in the combined models at the corner,
``tclsh design/ramp_cap.tcl estimate``. The parasitic estimate takes TOP's metal4 from the cell's plan,
364.9 um2 with an edge of 1143.2 um, at Magic's metal4 values to the substrate of 8.42 aF/um2 and 36.68 aF/um.
The fringe is most of it, and the estimate leaves out TOP's sidewall to the metal on VSS, so we allow a factor
of 1.5.

==================================  =========  =========  =========
Figure                              tt         ss         ff
==================================  =========  =========  =========
hand sum of the 16 units            2.1255 pF  2.4255 pF  1.8479 pF
16 units alone, simulated           2.1255 pF  2.4255 pF  1.8479 pF
TOP to BOTTOM, extracted            2.1550 pF  2.4550 pF  1.8773 pF
wiring above the units              1.39 %     1.22 %     1.60 %
TOP to VSS, extracted               43.5 fF    43.5 fF    43.5 fF
TOP to VSS, estimate                44.6 fF
==================================  =========  =========  =========

The ss and ff corners move the units by +14.1 and -13.1 % about tt. The extraction is one netlist for all
corners, so its parasitic to VSS does not move. The ramp node sees 2.198 pF at tt, the array and its
parasitic together.
