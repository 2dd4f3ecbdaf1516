Hand sizing of the column
=========================

We size the column before any of it is drawn, from the subthreshold EKV equations of *Models and Techniques for
Temperature Robust Systems on a Reconfigurable Platform*, section 3, fitted to the kit's devices. The sizing
writes the sizes that later cells read, predicts every bias current and node voltage at each corner and
temperature, checks those predictions against ngspice on the sized devices, and works the full-scale window of
*Tunrung architecture*, section Full scale and trim, with the predicted drift and ramp start.

====================================  =================================================================
Command                               What it does
====================================  =================================================================
tclsh design/ekv.tcl fit WORK         sweeps single devices in ngspice and writes design/ekv_table.txt
tclsh design/ekv.tcl check WORK       refits and compares with the committed table (a step of make test)
tclsh design/sizing.tcl size          writes design/sized/column.sizes and design/sized/report.txt
tclsh design/sizing.tcl check WORK    runs each block's check deck and compares it with the predictions
tclsh design/sizing.tcl offset WORK   the comparator's offset, by hand and over 40 mismatch samples
tclsh design/crossings/run.tcl WORK   the tail headroom and follower gain crossings, outside CI
====================================  =================================================================

WORK is a scratch folder outside the repository. Both files under design/sized/ are generated and say so in
their first line.

The equations
-------------

Equation (1) of the paper gives the channel current from the bulk-referenced gate, source and drain voltages,

    Id = Ith ln²(1 + exp((κ(Vg − VT0) − Vs + σVd) / 2UT)) − Ith ln²(1 + exp((κ(Vg − VT0) − Vd + σVs) / 2UT)),

with the specific current Ith = 2 µ Cox (W/L) UT² / κ and the drain-induced term σ. A pFET takes its voltages
down from its well at VDD. In weak inversion the first term is Ith exp((κ(Vg − VT0) − Vs + σVd) / UT), which is
what the mirror law, the beta multiplier and the follower gain below rest on.

design/ekv.tcl fits κ, VT0, Ith and σ in ln Id to DC sweeps of one 4 um finger of nfet_01v8 and pfet_01v8 at
L = 0.5, 1, 2, 4 and 8 um, at tt, ss, ff, sf and fs and at -40, 27 and 125 C, over inversion coefficients of
1e-4 to 3. One κ and VT0 do not describe a device whose source is off its bulk: at 0.2 V the first table gave a
third of the nFET's simulated current and a seventh of the pFET's. The fit therefore also takes κ and VT0 at
sources of 0.2, 0.4, 0.6 and 0.8 V from the bulk, with Ith and σ held, and the equations interpolate them in Vs
(design review row 18).

The kit's pfet_01v8 has a hump in its subthreshold slope, and a fit that follows it gives an Ith at 125 C a
tenth of its 27 C value (design review row 21). For the pFET we therefore read Ith in moderate inversion, where
d ln(gm/Id) / d ln Id takes its value at an inversion coefficient of 1, hold it, and fit κ, VT0 and σ minimax
over coefficients of 1e-3 to 3. The worst error over 1e-3 to 0.1 is 8 % for the nFET and 23.3 % for the pFET
(l = 4 um, fs, -40 C), and the fit fails above 8 % and 25 %. Letting Ith free in the same window halved the pFET's
fit error but moved every block's check the wrong way (the ramp to 10.5 %), so we kept Ith held.

==================  =======  =======  =================  =========
Device at tt        Temp     κ        VT0 (V)            Ith (A/□)
==================  =======  =======  =================  =========
nfet_01v8 l = 2     -40 C    0.6731   0.6399             7.88e-7
nfet_01v8 l = 2     27 C     0.6813   0.6055             1.05e-6
nfet_01v8 l = 2     125 C    0.6875   0.5467             1.14e-6
pfet_01v8 l = 1     -40 C    0.5016   1.1187             2.52e-7
pfet_01v8 l = 1     27 C     0.5368   1.0217             3.32e-7
pfet_01v8 l = 1     125 C    0.5999   0.8742             3.75e-7
==================  =======  =======  =================  =========

``tclsh design/ekv.tcl width WORK`` compares the table with a 10 um, two-finger device at tt and 27 C. The pFET
comes out at 1.160 of ngspice's current with its source at the bulk (inversion coefficient 0.003) and at 1.179
with it 0.5 V above (0.05), both past the 15 % of that comparison and listed as misses (ekv-width-grounded and
ekv-width-raised).

The reference and its compensation
----------------------------------

The reference is a beta multiplier. Its nMOS pair has a ratio of 8, with a res_xhigh_po source resistor under
the wide side and a pFET mirror on top, so that I R = UT ln 8 in weak inversion. Two nfet_01v8 diodes of
0.42 by 8 um in series from the pFET gate to the nMOS gate start it. They carry picoamperes once it runs, because
the two gates are then only 0.3 V apart.

The compensating branch puts a gate voltage across a second resistor. comp_sense takes a copy of the PTAT
current at an inversion coefficient of 0.006, and comp_follower holds its gate across the resistor, so that the
branch carries VGS/R. In weak inversion the gate voltage falls faster with temperature than the resistor, and
the branch current falls with temperature. Its pFET diode carries the current to the copies. The pFET diodes
take up to 1.17 V at ss, -40 C, so the branch's node voltages are chosen to leave comp_follower 0.15 V at 1.62 V.

Every block takes its biases as whole 4 um fingers of copies of the two pFET diodes, at 31 nA a finger. The
design takes the resistor's temperature coefficient from the kit's ngspice library. The combined models that
signoff runs drop it, which design review row 16 explains.

The ramp source and V_L
-----------------------

The ramp's current is a sum of 3 PTAT and 13 compensating fingers, 529 nA at tt, into an nMOS diode. A sink of one
sixty-fourth of that diode feeds the ramp's pFET diode of 19 units, and the trimmed legs of 4 by 4 um mirror it.
The sizing takes the mix that is flattest at tt over temperature, then the neighbour whose window is widest. In
the hand prediction both ends fall, by 4.45 % at -40 C and 8.28 % at 125 C at tt, so the predicted drift is a
curvature that no mix of the two currents removes (design review row 20). The schematic is much flatter, as the
check below shows. The sum diode and the sink
each sit under an nMOS cascode at the same density, with the reference's nMOS gate as the cascodes' gate. The
sink's drain then matches the diode's at every temperature and stays still with VDD. Without the cascodes the
first check of these sizes showed the sink's ratio moving by 7 % over temperature and the ramp current by 6.4 %
from 1.62 to 1.98 V.

The legs' cascode has its gate at VSS. Its source then sits a pFET gate voltage above VSS, which leaves the legs
at least 0.45 V at ss, 1.62 V and -40 C with no bias branch. Two nMOS switches steer the current either to the
ramp or to V_L, which serves as the dump node, so that the source and its cascode stay biased during reset. The
reset switch is 0.42 by 1 um with a dummy of 0.42 by 0.5 um.

V_L is a mix of 16 PTAT and 16 compensating fingers, 1.07 uA, into one 19.7 kOhm res_xhigh_po unit, 21.0 mV at tt. The mix is the one
whose I R, not its I, holds over temperature, and the resistor ratio cancels the resistor's corner. The ramp start
is predicted as V_L plus the dumped ramp current through that unit, give or take half the reset switch's channel
charge over the ramp capacitance, which bounds what the switch and its half-size dummy leave at release.

The trim spans 38 to 101 units and aims at a code width of W = 6.15 mV at the input (design review rows 20 and
24). The ramp diode of 19 units centres the units needed for it over every process, resistor and capacitor corner
at 27 C and 1.8 V, 43.0 to 87.9 units, in that span. Three sigma of a 3 % ramp-current mismatch (the architecture's
estimate, not measured here) widens that to 39.1 to 95.8 units. The trim sits at code 25 at tt.

The comparator
--------------

The followers are pfet_01v8 of sixteen fingers of 4 by 1 um at 0.75 uA each, biased by three fingers of 4 by
8 um. The nMOS pair is four fingers of 4 by 2 um a side. The folding sources are eight fingers of 0.625 by 4 um,
the cascodes four fingers of 4 by 0.5 um, and each side of the bottom mirror is one finger of 1 by 8 um. The gain
stage is one finger of 1 by 4 um at the mirror's current density, so that its switching point sits near the
mirror's diode voltage. Every comparator bias is a PTAT leg of the reference, and the block draws 8.5 uA at tt,
27 C and 1.8 V. The device currents come from the EKV table's own body data, so a follower or a cascode whose
source sits above its bulk is predicted through the table as in the other blocks.

The first stage departs from the architecture. Its load is a res_xhigh_po resistor between the output and the
mirror's diode, which holds the gain near gm R/2 and keeps the output linear with the input 10 LSB away, and
the bottom mirror has no cascode. We did not simulate a cascoded mirror. A review of this change found the
offset far over its budget in the second pass's sizes, which the sizes above answer, and a thin margin of the
delay to the 80 ns row (design review rows 29 to 32).

Offset
~~~~~~

The kit's combined models, which signoff runs, draw mismatch only in the threshold of nfet_01v8 and
pfet_01v8, as 3.356 mV and 5.856 mV over the root of one finger's W L in um². They carry no voff term, so the
2.3 times that the kit's ngspice library gives in subthreshold does not apply to signoff's runs. The nFET's
term is multiplied by the kit's width and length factors, which make a 0.5 by 0.5 um finger 13.4 mV, twice
what its area alone gives.

The hand estimate (``sizing::comparator::offset``) refers each matched device's threshold sigma to the input
through its gm from the EKV equations. A follower's threshold refers one to one, its bias source's through the
ratio of their gm, the pair's through the followers' gain, and the folding sources', the cascodes' and the
mirror's through their gm against the pair's. The tail, the bias diodes and the load resistor, which carries
no current at balance, add nothing to first order. Sources and mirror therefore run on long channels at
inversion coefficients of about 5 and 8, where gm over the current is low.

``tclsh design/sizing.tcl offset WORK`` prints the hand estimate at tt, 1.8 V, 27 C and then runs the check
deck's threshold search on 40 mismatch samples with seeds 1 to 40, MC_MM_SWITCH=1 and signoff's run header.
The search sweeps the input in 1 mV steps over 50 mV either side of the ramp at 150 mV, then in 20 uV steps
over 1 mV either side of the crossing. The check deck uses the same search over 10 mV.

==========================  ==============  ===========  ==========
Sizes                       Hand, tt 27 C   40 samples   Mean
==========================  ==============  ===========  ==========
second pass                 12.26 mV        12.07 mV     0.55 mV
this pass                   2.41 mV         3.32 mV      -2.07 mV
==========================  ==============  ===========  ==========

The samples meet the specification's 4 mV but not the architecture's 2 mV budget, and the hand estimate is
low by a factor of 1.38. Its largest shares are the folding sources with 1.57 mV, the pair with 1.07 mV and the
followers with 1.04 mV. We think the sources' share is the one underestimated, since their 0.625 um fingers in
moderate inversion lie outside the pFET fit, but we did not run samples with mismatch on single devices.

We tried these sizes with the followers, their bias and the mirror as above. Each row gives the 40-sample
sigma at tt, 27 C and the schematic's delay at ss, 1.62 V, -40 C.

==============================  =====================  ========  ========
Folding sources, W by L (um)    Pair, a side (um)      Sigma     Delay
==============================  =====================  ========  ========
5 by 8, cascodes 4 by 0.5       32 by 2                1.85 mV   152 ns
16 by 1, cascodes 4 by 0.5      32 by 2                          82 ns
10 by 8, cascodes 16 by 0.5     32 by 2                          138 ns
10 by 8, cascodes 16 by 0.5     16 by 2                          120 ns
5 by 4, cascodes 16 by 0.5      16 by 2                3.32 mV   79 ns
4 by 2, cascodes 16 by 0.5      16 by 2                4.93 mV   67 ns
==============================  =====================  ========  ========

Long sources take the offset inside the budget but slow the comparator past the 80 ns row, and we have not
found which of their nodes is slow. Giving the gain stage's load its own bias diode, so that it no longer
shares the sources' gate, made it slower still (284 ns with sources of 10 by 8 um). A first-stage load of
80 um in place of 120 um left the delay at 79 ns. The next step is a transient look at the source bias node,
or source degeneration, which needs wide resistors because res_xhigh_po draws 4.64 % over the root of W L.

Check against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tclsh design/sizing.tcl check WORK comparator`` compares the hand values with the schematic at the 33 check
points, the delay at 1 LSB overdrive among them. The deck steps the input from 10 LSB above its threshold to
1 LSB below it, with the ramp at the middle of the range.

==============================  ==================  =========  =========
Figure                          Where               Hand       Schematic
==============================  ==================  =========  =========
longest delay                   ss, 1.62 V, -40 C   104.9 ns   79.2 ns
least tail voltage              fs, 1.62 V, 125 C   300 mV     297 mV
least follower gain at 292 mV   sf, 1.62 V, -40 C   0.805      0.807
==============================  ==================  =========  =========

The schematic's delay stays inside the 80 ns row at every point, with 0.8 ns to spare at ss, 1.62 V, -40 C,
and misses the architecture's 40 ns goal at every point. The hand delay is 22 to 45 % long at every point and
passes the row at 15 of the 33.

Four quantities miss the 10 % tolerance at every check point, and the worst disagreement is the inverter's
current at sf, 1.62 V, -40 C, 90 % above the hand value. The source bias voltage misses by 11 to 43 %, because
its diode's 0.625 um finger lies outside the EKV table's 4 um width, and the cascode bias voltage by 11 to 26 %. The inverter's
current misses by 16 to 90 %, because its 0.42 and 0.84 um fingers in strong inversion lie outside the fit.
Inverters of 4 um fingers, which the fit describes, would take the hand delay at ss, 1.62 V, -40 C from 63 to
160 ns in the second pass's sizes, so the inverter stays small. At fs, 1.98 V, 125 C the hand follower gain is
0.654 against the schematic's 0.828 and the tail voltage 12 % high. tests/misses lists the three point checks.

The follower crossings run the sized followers at the kit's sf and fs sections at 1.62 and 1.98 V and at -40 and
125 C, and at ss, 1.62 V, -40 C (``tclsh design/crossings/run.tcl --only follower_gain WORK``). The least gain
over inputs of 28 to 292 mV is 0.806, at sf, 1.62 V, -40 C and 292 mV. The crossings' reader does not take the
resistor lines of design/sized/column.sizes, so we ran it on a copy with only the device lines.

Sizes
-----

These tables are design/sized/column.sizes, which ``tclsh design/sizing.tcl size`` writes. The drain current is
given where a block records it.

================================  ==========  ========  ======  =======  ==========
Device                            Model       W (um)    L (um)  Fingers  Id at tt
================================  ==========  ========  ======  =======  ==========
reference_diode                   nfet_01v8   4         4       1        250.7 nA
reference_pair                    nfet_01v8   32        4       8        250.0 nA
reference_mirror                  pfet_01v8   32        4       8        250.7 nA
reference_mirror_diode            pfet_01v8   32        4       8        250.0 nA
reference_comp_bias               pfet_01v8   32        4       8        249.5 nA
reference_comp_sense              nfet_01v8   80        2       20       249.5 nA
reference_comp_follower           nfet_01v8   4         4       1        250.0 nA
reference_comp_diode              pfet_01v8   32        1       8        250.0 nA
reference_startup_upper           nfet_01v8   0.42      8       1
reference_startup_lower           nfet_01v8   0.42      8       1
ramp_unit                         pfet_01v8   4         4       1        0.4 nA
ramp_diode                        pfet_01v8   76.0      4       19       8.3 nA
ramp_sum_diode                    nfet_01v8   256       4       64       528.7 nA
ramp_sum_cascode                  nfet_01v8   256       4       64       528.7 nA
ramp_sink                         nfet_01v8   4         4       1        8.3 nA
ramp_sink_cascode                 nfet_01v8   4         4       1        8.3 nA
ramp_cascode                      pfet_01v8   4         4       1        27.4 nA
ramp_ramp_steer                   nfet_01v8   0.42      0.5     1        27.4 nA
ramp_dump_steer                   nfet_01v8   0.42      0.5     1
ramp_reset_switch                 nfet_01v8   0.42      1       1
ramp_reset_dummy                  nfet_01v8   0.42      0.5     1
comparator_follower               pfet_01v8   64.0      1       16       750.0 nA
comparator_follower_bias          pfet_01v8   12.0      8       3        750.0 nA
comparator_follower_bias_diode    pfet_01v8   4.0       8       1
comparator_pair                   nfet_01v8   16.0      2       4
comparator_tail                   nfet_01v8   32.0      2       8
comparator_tail_diode             nfet_01v8   4.0       2       1
comparator_source                 pfet_01v8   5.0       4       8
comparator_source_diode           pfet_01v8   0.625     4       1
comparator_cascode                pfet_01v8   16.0      0.5     4
comparator_mirror_diode           nfet_01v8   1.0       8       1
comparator_mirror_output          nfet_01v8   1.0       8       1
comparator_gain                   nfet_01v8   1.0       4       1
comparator_gain_load              pfet_01v8   5.0       4       8
comparator_inverter_pull_down     nfet_01v8   0.42      0.5     1
comparator_inverter_pull_up       pfet_01v8   0.84      0.5     1
comparator_cascode_diode          pfet_01v8   1         8       1
================================  ==========  ========  ======  =======  ==========

======================  ==================  ===========  ======
Resistor                Model               l (um)       Units
======================  ==================  ===========  ======
reference_ptat          res_xhigh_po_1p41   49.262       4
reference_comp          res_xhigh_po_0p35   13.772       16
ramp_vl                 res_xhigh_po_1p41   13.318       1
comparator_load         res_xhigh_po_0p35   120          1
======================  ==================  ===========  ======

Current budget
--------------

=================================  ==========
Branch at tt, 27 C, 1.8 V          Current
=================================  ==========
reference, both loops              1.00 uA
ramp sum, sink and legs            0.56 uA
V_L                                1.06 uA
followers                          1.50 uA
comparator bias legs               1.00 uA
first stage                        4.00 uA
gain stage                         2.00 uA
total                              11.13 uA
=================================  ==========

The column's predicted analog current is 11.13 uA, under the 14 uA we aim at and the
specification's 20 uA. The inverter's crossing current and the control logic are not in it.

Check against the schematic
---------------------------

``tclsh design/sizing.tcl check WORK`` builds each block's devices at schematic level in one deck per process,
with the kit's combined models as signoff's run header includes them, and prints every predicted quantity
beside its simulated value at 33 check points. These are tt at 1.8 V, ss with res and cap high at 1.62 and
1.8 V, ff with res and cap low at 1.8 and 1.98 V, and sf and fs at 1.62, 1.8 and 1.98 V, each at -40, 27 and
125 C. Ideal sources stand in for the bias inputs of a block's deck, and ideal resistors with the ngspice
library's coefficients for the res_xhigh_po units of the reference and V_L. The tolerance is 10 %.

The figures of this section come from that command on the sizes that ``tclsh design/sizing.tcl size`` writes.

===================  ===============  ===========  ===========  ========
Block                Quantity at tt,  Predicted    Simulated    Off by
                     27 C, 1.8 V
===================  ===============  ===========  ===========  ========
reference            PTAT current     250.0 nA     251.1 nA     0.44 %
reference            comp_sense gate  0.4055 V     0.4059 V     0.10 %
reference            comp current     250.0 nA     250.3 nA     0.10 %
ramp                 sum current      528.7 nA     509.0 nA     3.73 %
ramp                 legs' drain      1.0963 V     1.0997 V     0.31 %
ramp                 ramp current     27.43 nA     26.40 nA     3.77 %
ramp                 V_L              21.00 mV     20.14 mV     4.08 %
===================  ===============  ===========  ===========  ========

==========  ===========================================================  =========
Block       Worst disagreement                                           Off by
==========  ===========================================================  =========
reference   comp_sense current at fs, 1.62 V, -40 C                      5.63 %
ramp        ramp current at fs, 1.98 V, 27 C                             10.11 %
==========  ===========================================================  =========

The ramp current at fs, 1.98 V and 27 C is the one quantity of the reference and ramp blocks past 10 %, by
0.11 points, with the sink's current beside it at 10.02 %. Its error starts in the PTAT and compensating copies, whose sum is 6 % high there, and the sink's
ratio adds the rest.

The check also works the window from the simulated ramp current and V_L at every point, with the trim at 27 C
and 1.8 V of each point's own corners. The simulated drift lies between -4.40 % (sf, 1.62 V, 125 C) and +1.72 %
(sf, 1.98 V, -40 C), inside the architecture's 5 % target and within its 3 % goal at all but 3 of the 33
points, and much flatter than the hand prediction. The window then closes with a least top margin of 24.3 mV
(sf, 1.62 V, 125 C), a least bottom margin of 15.3 mV (fs, 1.98 V, 125 C) and at most +0.360 LSB of DNL from
gain.

Full-scale window
-----------------

The trim is set at 27 C and 1.8 V, and the drift d at each check point is the ramp current there against the
current at 27 C and 1.8 V with the same process, resistor and capacitor corners. The capacitor has no
temperature coefficient in the model, so the slope drifts with the current alone. The search's landing error q is
half the largest trim step (1/76) plus one code of the difference between the codes at 0.3 and 1.3 V
(6.15 mV / 1 V), 1.93 % in all. The window is worked with the predicted ramp start at each point and again with V0
at the band's ends, as the architecture's inequalities take it. The limits are the specification's 12 mV range
margin and 0.5 LSB of DNL.

The figures come from ``tclsh design/sizing.tcl size``, whose report is design/sized/report.txt.

====================================  =========  ===============  ========  ========  ==========
Point                                 d (%)      V0 (mV)          Top (mV)  Bottom    DNL from
                                                                            (mV)      gain (LSB)
====================================  =========  ===============  ========  ========  ==========
tt, 1.8 V, -40 C                      -4.45      19.94 to 21.76   24.64     17.04     0.278
tt, 1.8 V, 27 C                       0.00       20.62 to 22.46   38.56     16.28     0.337
tt, 1.8 V, 125 C                      -8.28      19.78 to 21.69   13.05     17.16     0.227
ss, 1.62 V, -40 C, res, cap high      -6.25      20.02 to 21.35   19.35     17.48     0.254
ss, 1.62 V, 27 C, res, cap high       -2.27      20.59 to 21.95   31.78     16.83     0.307
ss, 1.62 V, 125 C, res, cap high      -8.20      20.03 to 21.44   13.54     17.40     0.228
ss, 1.8 V, -40 C, res, cap high       -4.22      20.27 to 21.85   25.65     16.95     0.281
ss, 1.8 V, 27 C, res, cap high        0.00       20.87 to 22.47   38.81     16.28     0.337
ss, 1.8 V, 125 C, res, cap high       -8.55      19.90 to 21.56   12.36     17.29     0.223
ff, 1.8 V, -40 C, res, cap low        -4.35      19.62 to 21.73   24.59     17.07     0.279
ff, 1.8 V, 27 C, res, cap low         0.00       20.30 to 22.45   38.25     16.30     0.337
ff, 1.8 V, 125 C, res, cap low        -7.69      19.67 to 21.90   14.71     16.95     0.235
ff, 1.98 V, -40 C, res, cap low       -2.28      19.83 to 22.27   30.98     16.50     0.307
ff, 1.98 V, 27 C, res, cap low        2.29       20.53 to 23.00   45.31     15.71     0.368
ff, 1.98 V, 125 C, res, cap low       -7.84      19.52 to 22.06   14.09     16.78     0.232
sf, 1.62 V, -40 C                     -6.14      18.89 to 20.47   18.53     18.35     0.255
sf, 1.62 V, 27 C                      -2.38      19.52 to 21.13   30.37     17.65     0.305
sf, 1.62 V, 125 C                     -8.34      19.27 to 20.95   12.36     17.90     0.226
sf, 1.8 V, -40 C                      -4.09      19.10 to 20.97   24.85     17.83     0.283
sf, 1.8 V, 27 C                       0.00       19.77 to 21.66   37.71     17.08     0.337
sf, 1.8 V, 125 C                      -8.46      19.15 to 21.12   11.88     17.74     0.224
sf, 1.98 V, -40 C                     -2.01      19.33 to 21.48   31.29     17.29     0.310
sf, 1.98 V, 27 C                      2.43       20.03 to 22.20   45.20     16.51     0.370
sf, 1.98 V, 125 C                     -8.51      19.04 to 21.28   11.64     17.57     0.224
fs, 1.62 V, -40 C                     -7.60      20.55 to 22.03   15.84     16.81     0.236
fs, 1.62 V, 27 C                      -2.55      21.37 to 22.88   31.71     15.90     0.303
fs, 1.62 V, 125 C                     -8.29      20.66 to 22.24   13.91     16.61     0.227
fs, 1.8 V, -40 C                      -5.56      20.79 to 22.56   22.18     16.25     0.263
fs, 1.8 V, 27 C                       0.00       21.68 to 23.48   39.63     15.27     0.337
fs, 1.8 V, 125 C                      -8.52      20.52 to 22.38   13.08     16.47     0.223
fs, 1.98 V, -40 C                     -3.47      21.05 to 23.10   28.64     15.69     0.291
fs, 1.98 V, 27 C                      2.58       22.00 to 24.09   47.64     14.63     0.372
fs, 1.98 V, 125 C                     -8.70      20.38 to 22.53   12.41     16.33     0.221
====================================  =========  ===============  ========  ========  ==========

=========================================  ===========================  ===========================  ==========
Window                                     Least top margin             Least bottom margin          Greatest DNL
=========================================  ===========================  ===========================  ==========
predicted V0                               11.64 mV, sf 1.98 V 125 C    14.63 mV, fs 1.98 V 27 C     0.372 LSB
V0 at 19 and 24 mV                         11.03 mV, fs 1.98 V 125 C    14.71 mV, fs 1.98 V 27 C     0.372 LSB
predicted V0, no resistor coefficient      -26.08 mV, sf 1.98 V 125 C   14.63 mV, fs 1.98 V 27 C     0.465 LSB
schematic's drift and V0 (check)           24.31 mV, sf 1.62 V 125 C    15.31 mV, fs 1.98 V 125 C    0.360 LSB
=========================================  ===========================  ===========================  ==========

The window as predicted by hand does not close. Its top margin is 11.64 mV at sf, 1.98 V and 125 C, 0.36 mV
under the specification's 12 mV, and 11.03 mV with V0 at the band's floor, because the predicted drift reaches
-8.70 % at 125 C. The same sizes in the schematic drift only -4.40 % to +1.72 % and leave 24.31 mV, so the
shortfall is the hand model's, whose ramp current at 125 C is up to 7 % off the schematic's. The predicted ramp
start spans 18.89 to 24.09 mV, 0.11 mV below and 0.09 mV above the band, and the excess is the bound we put on
the reset switch's charge, the whole of half its channel, not a predicted offset. We propose to reduce the
predicted drift rather than raise the target again. A third branch with an upward curvature (a subthreshold
current whose gate voltage is PTAT) would take out the curvature, and cascodes on the reference's pFET copies
would take out most of the supply term.

Without the coefficient, as signoff's combined models run the circuit, the predicted ramp falls 20.8 % at 125 C
at tt and the top margin goes negative (design review row 16).
