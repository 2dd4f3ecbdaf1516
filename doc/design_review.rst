Design review
=============

This table is the project's record of the faults that reviews found in the plan. Each row gives the case that
shows the fault, its severity, the fix now in the plan and the test or run that will cover it. Rows 1 to 10 come
from *Design review of the architecture, first version*, whose fixes are folded into *Tunrung architecture*.
Rows 11 and 12 are two cases from a second review, filed as an issue, which we worked for this table. Rows 13 to 15
come from *Design review of the architecture*, section Review of the architecture, third version, and their fixes
are in version 3 of *Tunrung architecture*. The figures in rows 13 to 15 are the reviewer's unless a sentence
says that we worked them here. Rows 16 and 17 are ours, found while we built the ramp capacitor and the input
divider, and rows 18 to 21 are ours from the hand sizing (*Hand sizing of the column* names its
runs). Their figures come from the runs they name. Rows 22 to 28 come from a review of the change that row 20
proposes. One reviewer who had no part in the plan read *Tunrung architecture* and the proposed change with its
predicted drift and ramp start, and worked the window, the trim's reach and the search at the worst corner by hand
and with short scripts of its own. The figures in rows 22 to 28 are the reviewer's unless a sentence says that we
worked them here. Rows 29 to 32 come from a second review of the same kind, of the comparator's departures from
the plan that the sizing made (a plain nMOS mirror with a resistor load in place of the cascode mirror, and
followers at 0.75 uA), and its reviewer rebuilt the first stage with bias legs of its own. Row 33 is the third
finding of *Design review of the architecture*, section Review of the architecture, fourth version, whose fix the
control carries. That review's other two findings are not in this table yet. Row 34 comes from a probe of the
pair and mirror generators. Rows that name no run or test that exists mark the one that will cover them, by its
name in *Tunrung architecture*, section Verification, as "not built yet".

.. list-table::
   :header-rows: 1
   :widths: 3 40 7 27 23

   * - #
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - The nMOS pair behind the pFET followers had no headroom. At ss, -40 C and 1.62 V the follower VSG is 1.09 V
       and the load VSG 0.97 V, so the pair left saturation near VIN = 0.4 V and the first-stage gain was 0.1 at
       1.4 V. The locked corners never ran that point.
     - high
     - The first stage is folded into pFET current sources. The delay and linearity rows run every corner at -40,
       27 and 125 C, so ss at -40 C and 1.62 V is in CI.
     - The hand sizing check (``tclsh design/sizing.tcl check WORK comparator``), which holds the tail and folded
       node voltages of the sized first stage at every check point. Not built yet: the comparator_delay and
       linearity benches at ss, -40 C and 1.62 V.
   * - 2
     - The follower compressed at cold and low supply. At -40 C and 1.62 V its gain was 0.76 at 0.2 V, 0.41 at
       0.35 V and 0.17 at 0.45 V, while the ramp top lay at 0.45 to 0.73 V.
     - high
     - The input is divided by five, the followers run in deep subthreshold, and their gain must be at least 0.5
       up to 292 mV, the top of the judged range.
     - The follower gain in the hand sizing (least 0.799 at 292 mV at sf, 1.62 V, -40 C) and its check against the
       schematic at every check point, and the follower crossing (``tclsh design/crossings/run.tcl WORK``) at sf and
       fs. Not built yet: the linearity bench at ss, -40 C.
   * - 3
     - Without trim the full scale spread over 0.7 to 1.5 of nominal. At ff only about 110 codes fell inside the
       range, and DNL in the average code width hid a code 1.35 LSB wide.
     - high
     - A 5-bit ramp-current trim is set at 27 C. DNL and INL are measured in the ideal 4.6875 mV LSB, which bounds
       the full scale to 1.32 to 1.74 V over 248 clocks. Row 11 finds that the lower end must be 1.37 V.
     - Not built yet: the linearity bench's dnl row at every corner and temperature.
   * - 4
     - Clipping at either end of the range failed no row. At ss, -40 C and 1.62 V with 10 % low drift the top
       transition lay at 0.352 V divided, so inputs from 1.38 V read 255.
     - high
     - A range margin row requires the first and last transitions to clear 0.2 and 1.4 V by three times the
       offset limit, 12 mV at the comparator.
     - Not built yet: the linearity bench's range_margin row.
   * - 5
     - The two-flop synchroniser made code 1 unreachable. A decision in the first ramp clock latched code 2, so
       W(1) = 0 and the missing-code row would fail everywhere.
     - high
     - RAMP_RST is released two clocks before the first counted edge, so a decision in ramp clock k latches
       code k.
     - The Icarus cases control-first-clocks-0 to -3 and control-near-edge in tests/control.test, the planted
       fault control_code_offset, which latches k + 2 and fails them, and the d_cosim run of the control
       (``tclsh checks/conversion.tcl run WORK``) at codes 0 and 1, which the same fault fails as the entry
       control_code_offset_cosim. Not built yet: the transitions bench.
   * - 6
     - The behavioural loop took C from the extracted capacitors, which leave out the follower gate (52 to 59 fF,
       2.6 % of the array). The loop would have missed the transistor-level code at T(192) by about 5.
     - medium
     - C(V) is the charge against voltage on the extracted ramp net, compared once with a hand sum of MiM, gate
       and junction.
     - Not built yet: the transitions bench, and a linearity unit test against a hand value.
   * - 7
     - The mirror law's 5 % tolerance failed a correct mirror with a 30 mV planted source (-5.5 % at -40 C),
       because the kit's kappa moves from 0.56 to 0.61 over temperature.
     - medium
     - The planted source is 20 mV, the inversion coefficient 0.1 or less and the drains equal. Copies with the
       scaling removed or inverted must fail.
     - The mirror_law bench on mirror_1to1_25n_gate, whose worst law error is 1.41 % at ss, the comparison
       ``design/mirror_law.tcl`` after signoff run, and ``tests/mirror_law.test``. The fault entries
       mirror_law_unscaled and mirror_law_inverted fail the row at 13.9 and 27.3 %.
   * - 8
     - The shortened-cascode fault cannot fail INL. INL over the range was 0.000, 0.010 and 0.075 LSB with the
       cascode, with it shortened to 0.15 um, and with none.
     - medium
     - The INL entry stays and is listed as a miss while it is not caught. The ramp flatness row (at most 0.03 %
       over the judged range) catches the shortened copy at 0.085 %.
     - Not built yet: the fault entries for spec:inl and spec:ramp_flatness.
   * - 9
     - The halved-MiM fault did not make codes go missing. The cascoded source stays flat to 1.2 V, so the faster
       ramp never runs out of compliance inside the range.
     - medium
     - The missing-codes entry stays and is listed as a miss while it is not caught. The doubled slope, with the
       trim at its end, fails DNL in the ideal LSB, which is the second entry.
     - Not built yet: the fault entries for spec:missing_codes and spec:dnl.
   * - 10
     - With 8 reset clocks ahead of 256 counting clocks a conversion took 264 clocks, not 256.
     - medium
     - A conversion is 248 ramp clocks and 8 reset clocks. Codes 248 to 254 lie above 1.4 V plus the margin and
       never occur, and 255 marks an input above the range.
     - The Icarus cases control-conversion-length and control-ramp-clocks (256 clocks, 248 low and 8 high) and
       control-no-decision (255). Not built yet: the datasheet.
   * - 11
     - The trim span only covers the corner spread. Corners spread the ramp slope over 0.7 to 1.5, a ratio of 2.14,
       and the trim spans 58/27 = 2.15, so a slow part already needs the top code. A slow part 9 % low at three sigma
       of mismatch trims to a full scale of 1.41 V instead of 1.55 V, and 1.27 V after the allowed 10 % drift.
       Starting from V_L (0.1 V at the input) the ramp ends near 1.37 V, and a valid 1.4 V input reads 255. The
       linearity bench runs without mismatch, so no row fails.

       This row is a hand calculation, since the trim, reference and ramp are not built, and the arithmetic holds. The kit's
       threshold matching constant for nfet_01v8 is 3.36 mV um per device. A reference pair with a unit of W = 4 um
       and L = 2 um against eight units then has an offset sigma of 1.3 mV, which is 1.9 % of the 70 mV that sets the
       current. The reference's pFET mirror (its error divided by ln 8, about 1 %), a res_xhigh_po resistor of about
       30 squares 1 um wide (0.85 %) and the ramp mirror at the mirror primitive's 2 % limit bring the ramp current's
       sigma to about 3 %, as the issue says.

       The calculation showed two more things. With V_L at 0.1 V the range margin needs a full scale of at least
       1.37 V, so the window is 1.37 to 1.74 V, not the plan's 1.32 to 1.74 V, which holds only with V_L at 0.14 V.
       Inside that window the 10 % drift leaves room for trim steps of 4.5 % and nothing else. The threshold part of
       the mismatch also scales as 1/T, as in the A^(T0/T) law of *Models and Techniques for Temperature Robust
       Systems on a Reconfigurable Platform*, section 5.1. A part 9 % low at 27 C is 11.6 % low at -40 C and 6.8 %
       low at 125 C, so after its trim it drifts a further 2.9 % down and 2.4 % up.
     - high
     - Version 3 of the plan takes this in with a 6-bit trim on 38 base units, which spans 1 to 2.66 with steps of
       at most 2.63 %. This row sets the requirement that the trim must meet. Its span must be at least
       2.14 (1 + 3 sigma) / (1 - 3 sigma), where sigma is the ramp current's mismatch at 27 C, which gives 2.6 for 3 %, with every step under
       4 %. Binary legs on a base of at least 26 units then need six bits, since five bits reach at most 2.19 and
       cover a sigma of only 0.4 %. For example, 27 base units with legs of 1 to 32 give 27 to 90 units, a span of
       3.3 with a largest step of 3.7 %, and cover a sigma up to 7 %. The 10 % drift limit must hold on mismatch
       samples, which leaves about 7.5 % for the drift without mismatch.
     - The hand calculation in this row. Not built yet: the trim search and the linearity bench's range_margin and
       dnl rows on 40 fixed-seed mismatch samples at ss and ff from -40 to 125 C, with the span checked against three
       times the measured sigma, and the reference_drift bench on the same samples. The case stays open with the
       trim.
   * - 12
     - Skewed process corners, the worst case for the comparator's tail source, are never run. The pFET followers
       shift the input up by a pFET gate voltage and the nMOS pair drops an nMOS gate voltage, and the tail source
       gets the difference. In ss and ff both move together, but with slow nMOS and fast pMOS the shifts add. The
       issue estimated 0.3 V for the tail at tt and 40 mV input, and 0.1 V when each device shifts by 0.1 V, so that
       the tail current falls and the delay grows at low inputs.

       We ran this with single kit devices in the tail headroom run (``tclsh design/crossings/run.tcl WORKDIR``, one
       ngspice run for each process). In the main set a pfet_01v8 follower of W = 100 um and L = 1 um carries 0.5 uA
       from an ideal source with its well at VDD and is driven at 16 to 60 mV. Two nfet_01v8 of W = 8 um and L = 2 um
       carry 1 uA each with their bulk at VSS and their drains 0.2 V below VDD, on a tail nfet_01v8 of the same size
       mirrored at 2 uA. A deep set has a follower of W = 200 um and L = 0.5 um, four times deeper in subthreshold,
       and a pair of W = 4 um and L = 4 um at four times the density. The least voltage left for the tail over -40 to
       125 C falls at 16 mV and 125 C everywhere. The last column gives the tail current against the same device with
       0.5 V across it.

       ======= ========== ========== ========================
       Process Main set   Main set   Deep set, 1.62 V
               1.62 V     1.98 V
       ======= ========== ========== ========================
       tt      0.301 V    0.352 V    0.150 V, 0.94
       ss      0.296 V    0.347 V    0.147 V, 0.94
       ff      0.305 V    0.356 V    0.153 V, 0.94
       sf      0.352 V    0.403 V    0.204 V, 0.96
       fs      0.250 V    0.300 V    0.098 V, 0.88
       ======= ========== ========== ========================

       The case holds in direction but not in size. ss and ff stay within 5 mV of tt. The slow nMOS and fast pMOS
       corner takes 50 mV (the pair's VGS rises 15 mV and the follower's VSG falls 35 mV). That is a quarter of the
       issue's figure and as much as the step from 1.98 to 1.62 V, while going from -40 to 125 C takes 120 mV. The
       main set keeps 0.25 V and a tail current within 1 % of tt's. The deep set keeps 0.1 V and loses 12 % of its
       tail current, twice its loss at ss. The kit library's header comment calls sf slow nMOS and fast pMOS, but its
       parameters (the nfet_01v8 threshold 27 mV lower, the pfet_01v8 threshold 37 mV larger) and this run show the
       reverse, so the slow nMOS and fast pMOS case is the kit's fs section.
     - medium
     - Version 3 of the plan takes this in, and the hand sizing must predict the tail voltage at fs. This row sets
       the rule for the crossing study. It runs the kit's sf and fs sections outside CI at 1.62 and 1.98 V and at
       -40 and 125 C, with the comparator_delay and linearity benches held to the same limits. fs at 1.62 V and 125 C is the tail's worst point. sf at 1.62 V and -40 C is the followers' worst point for
       compliance at the top of the ramp, since its follower VSG there is 25 mV above that at ss. The hand sizing
       check predicts the tail voltage at both.
     - The tail headroom run in this row, for single devices, and the hand sizing, which predicts the least tail
       voltage of the sized comparator at fs, 1.62 V and 125 C and checks it against the schematic. Not built yet:
       the crossing study with the comparator_delay and linearity benches at sf and fs. The case stays open with the
       crossing study.
   * - 13
     - The full-scale window had no room for the ramp start to move or for the half step of the trim search.
       At 27 C with a ramp start of 23 mV the search settled on a code width of 5.725 mV, and at 125 C with the
       slope 5 % low the last transition T(247) lay at 1.458 V, a top margin of 11.7 mV against the 12 mV row. A V_L that follows the
       resistor fell to 20.3 mV at 125 C and took the margin to 9.0 mV.

       We redid the three inequalities of the window by hand with the plan's values (V0 from 19 to 24 mV, a
       search error q of 1.4 %, a drift d of 5 % and a target width of 6.0 mV). The bottom margin comes out at
       14.7 mV and the DNL from gain at +0.36 LSB, as the plan says. The top margin comes out at 16.6 mV, not the
       16.9 mV in the plan, which matches q = 1.3 %. The window still closes.
     - high
     - The window is written with the ramp start V0 and the search error q. V0 is measured on a ramp in steady
       conversion and held to 19 to 24 mV at every corner and temperature, and the trim aims at a code width of
       6.0 mV, a full scale of 1.49 V over 248 clocks.
     - The window worked at every check point in design/sized/report.txt (``tclsh design/sizing.tcl size``), with
       rows 20, 23 and 24. Not built yet: the linearity bench's range_margin row at ss and ff at 125 C.
   * - 14
     - The reset did not put the ramp back to V_L within its 8 clocks. With 0.5 uA flowing into a V_L source of
       about 46 kOhm and an nfet switch of 0.42 by 2 um, the ramp start rose by 10.4 mV at ss and 125 C. A 2 by
       2 um switch injected -11 mV at release. The first conversion after the operating point started 5.6 to
       9.6 mV lower than the later ones. Even with an ideal switch, the first transition lay at 150 mV and the
       bottom margin at 10.0 mV.
     - high
     - During reset the ramp current is steered into a dump node, so that the source and its cascode stay biased.
       V_L comes from a source of low impedance, and a half-size dummy switch takes the injected charge. Benches
       judge the last of at least two conversions, and the behavioural loop takes V0 from a transistor-level reset
       run of the extracted core.
     - The hand sizing's V_L source (about 1 uA into 20.0 kOhm, checked against the schematic) and its predicted
       V0 band in design/sized/report.txt. Not built yet: the reset bench (three conversions of the extracted ramp at
       every corner and temperature, V0 of the last), and the transitions bench judged on its second conversion.
   * - 15
     - A trim search on a single input near 1.4 V ties the code width to the ramp start, and then needs a span of
       2.65 where the trim had 2.62. A slow part at three sigma low with a ramp start of 18 mV ended at the top
       trim code with its code width 1.3 % low, and its top margin was 11.9 mV after drift.
     - medium
     - The search converts two inputs, near 0.3 and 1.3 V, and takes the code width from the difference of their
       codes, so that the ramp start drops out.
     - Not built yet: the trim_mismatch study at ss and ff, and the unit tests of the trim search.
   * - 16
     - The simulations that signoff runs give res_xhigh_po no temperature coefficient. Its runs include the
       kit's combined models, whose continuous res_xhigh_po gives the body's tc1 only on its .model line, while
       the body's value depends on node voltages. One divider unit of 1.41 x 54.125 um there changes by less than 0.1 % from
       -40 to 125 C, while the kit's ngspice library gives +11.0 % and -11.8 % about 27 C, the figures of
       *Tunrung architecture*, section Full scale and trim. The cause is ngspice's: it drops a .model card's tc1
       and tc2 on a resistor whose value is an expression of node voltages, and keeps them as instance parameters,
       which is how the kit's ngspice library gives them. The divider is a ratio and does not notice, but the
       reference and the compensating VGS/R branch are sized on the coefficient. The sized ramp drifts -4.45 % at
       -40 C and 125 C at tt with the coefficient, and +6.7 % and -17.5 % without it, where the window's top margin
       falls to -17.3 mV at sf, 1.98 V and 125 C.
     - high
     - The sizing designs to the kit's ngspice-library coefficient, the physical one, and its check decks stand the
       reference's resistors in with ideal resistors that carry it. The report also works the window without it,
       as signoff's runs will see the circuit. The rows that judge drift at -40 and 125 C on the core (range margin,
       reference drift) will need a 'tool:' row in signoff/pending until the kit's combined models carry the
       coefficient, with our own run in the library's coefficient standing in.
     - tests/res_temperature.test, which runs one unit in both model sets (its combined case is a listed miss in
       tests/misses) and shows the ngspice behaviour on three plain resistors. The window without the coefficient in
       design/sized/report.txt.
   * - 17
     - Magic's extraction counts metal4 over a MiM plate as capacitance to the bottom plate. Its sky130A tech
       orders the MiM layer after metal5, so the top plate does not shield metal4 from metal3, and metal4 over
       a plate counts at 84 aF/um2. With a metal4 strap over each whole plate, ramp_cap's pex netlist held
       109.7 fF between TOP and BOTTOM beyond its 16 units, 5 % of the ramp capacitance.
     - low
     - Each unit's contact and metal4 are a pad of 0.72 um at one plate edge. The netlist now holds 29.5 fF,
       1.2 to 1.6 % above the units, nearly all from the lanes beside the bottom plate.
     - The ramp_cap bench's ramp_wiring row and the step after signoff run that checks the 16 units against
       the hand sum.
   * - 18
     - Equation (1) with one kappa and one VT0 from the bulk does not describe a device whose source is off its
       bulk. With the source 0.2 V above the bulk at tt and 27 C, the first table gave 0.33 to 0.35 of a 10 um
       nfet_01v8's simulated current and 0.13 to 0.19 of a pfet_01v8's, because the kit's kappa rises as the
       source leaves the bulk. The first sizing of the beta multiplier, whose wide side sits on 64 mV, then
       predicted its current 15 to 20 % low, and the ramp cascode's source 17 % off.
     - medium
     - The fit also takes kappa and VT0 at sources of 0.2 to 0.8 V from the bulk with Ith and sigma held, and the
       equations interpolate them. With the source 0.2 V up the table gives 0.949 to 0.982 of the nFET's current
       and 0.992 to 1.115 of the pFET's.
     - ``tclsh design/ekv.tcl width WORK`` and its case in tests/ekv.test. At 0.5 V the pFET is 1.152, which is
       the listed miss ekv-width-raised. ``tclsh design/sizing.tcl check WORK`` holds the reference within 7.3 %
       and the ramp source within 9.2 % at every check point.
   * - 19
     - The ramp's sink mirror is not ratioed over temperature and supply. The first sizing left the sink's drain
       at 4 to 5 UT while the sum diode's drain sat at its gate, so the drain term moved the ratio by 7 % from -40
       to 125 C. The sink's drain followed VDD through the ramp's pFET diode, and the ramp current moved 6.4 %
       from 1.62 to 1.98 V at sf and 27 C in the first check run.
     - medium
     - The sink and the sum diode each sit under an nMOS cascode of the same density with the reference's nMOS gate
       as their gate, so both drains match and stay still with VDD. The next check run moved the ramp current
       1.0 % from 1.62 to 1.98 V and held it within -3.2 and +2.5 % of 27 C at tt.
     - ``tclsh design/sizing.tcl check WORK`` on the ramp block, whose deck holds both cascodes.
   * - 20
     - The ramp slope's drift is concave in temperature and has a supply term. The predicted drift after a 27 C,
       1.8 V trim is -4.45 % at -40 C and -4.46 % at 125 C at tt, and -7.80 % at ss, 1.62 V and -40 C. At the
       target code width of 6.0 mV the window's top range margin there is 10.48 mV, under the specification's
       12 mV. No mix of the two reference currents removes the curvature, because both ends fall.
     - high
     - Proposed: aim the trim at W = 6.1 mV. Each 0.1 mV of W adds about 4.6 mV to the top margin and takes
       0.02 mV from the bottom. The proposal went through a review, whose findings follow this table.
     - The window in design/sized/report.txt, from ``tclsh design/sizing.tcl size``. These figures came from the
       EKV table before the pFET refit of row 21. With the refitted table the predicted drift reaches -8.70 % at
       fs, 1.98 V and 125 C and the predicted top margin at W = 6.15 mV is 11.64 mV there, 0.36 mV short, while
       the schematic of the same sizes drifts -4.40 % to +1.72 % and leaves 24.31 mV (``tclsh design/sizing.tcl
       check WORK``). The case stays open on the hand prediction. Not built yet: the linearity bench's
       range_margin row.
   * - 21
     - The kit's pfet_01v8 has a hump in its subthreshold slope, about 0.79 below 1e-10 A and about 0.45 from
       1e-9 to 1e-7 A at W = 4 um. The fit then gives a pFET kappa of 0.47, 0.56 and 0.75 and an Ith that falls
       tenfold from -40 to 125 C, and the comparator's pFET diodes in moderate inversion at 125 C were predicted
       up to 125 % off.
     - medium
     - For the pFET, Ith is read in moderate inversion where d ln(gm/Id) / d ln Id takes its value at an
       inversion coefficient of 1, and held, and kappa, VT0 and sigma are fitted minimax over 1e-3 to 3. At l = 1
       um and tt the pFET's kappa is then 0.50, 0.54 and 0.60 and its Ith 2.5e-7, 3.3e-7 and 3.7e-7 A per square.
       The fit's worst error is 23.3 %, and the fit fails above 25 %.
     - tests/ekv.test and ``tclsh design/ekv.tcl check`` in make test. The comparator's pFET diodes in strong
       inversion still miss by up to 26 % (the cascode bias), which tests/misses lists.
   * - 22
     - The proposed change predicted the ramp start V0 from 19.66 to 24.31 mV over the check points, while the
       plan holds V0 to 19 to 24 mV. The spread of 4.65 mV fits in the band, but the reset bench would fail at
       24.31 mV.
     - medium
     - V_L moves down from 21.5 to 21.0 mV, so that the predicted spread lies inside the band.
     - The V0 columns of the window in design/sized/report.txt, which now span 18.89 to 24.09 mV, 0.11 mV under
       and 0.09 mV over the band, all of it the bound on the switch's charge. Not built yet: the reset bench.
   * - 23
     - The window was worked with each point's predicted V0, while the plan's inequalities take V0 at the band's
       ends. With V0 = 19 mV the top margin at W = 6.0 mV and ss, 1.62 V, -40 C is 8.68 mV, not 10.48 mV.
     - medium
     - The report works the window both ways, with the predicted V0 and with 19 and 24 mV.
     - The second window table in design/sized/report.txt.
   * - 24
     - The two-point search lands further from its target than half a trim step. The difference of the two codes
       is a whole number near 1000 / 6.1 = 164, so one code is 0.61 % of the width, and the worst landing error is
       1.93 % rather than 1.316 %. The reviewer's search model gave -1.55 % to +1.79 % over its input pairs, which
       leaves 12.53 mV at the top at W = 6.1 mV and 0.19 points of margin for leg mismatch and noise.
     - medium
     - The trim error q is half the largest step plus one code of the search, 1.93 % at W = 6.15 mV, and the trim
       aims at W = 6.15 mV. The reviewer's arithmetic gives 13.72 mV at the top, 14.41 mV at the bottom and
       +0.367 LSB of DNL from gain there.
     - The window in design/sized/report.txt. Not built yet: the trim search's unit tests and the trim_mismatch
       study with leg mismatch.
   * - 25
     - Raising the target narrows the trim's reach at the slow end unless the unit current rises with it. For a
       part 5 % beyond reach the nearest-width search picked code 1 with a true width of 2.24 mV, because the 1.3 V
       conversion read 255 and the measured width still looked right.
     - medium
     - The sizing centres the units needed for the new target in the span, which raises the unit current by the
       same ratio. The trim search must treat a 255 during the search as too little current and flag a part that
       ends at code 0 or 63.
     - The trim span note in design/sized/report.txt. Not built yet: the trim search and its unit tests.
   * - 26
     - The plan does not say that the two trim conversions are steady ones. The first conversion after the
       operating point starts 5 to 10 mV low (row 14), and 5 mV of difference between the two conversions is 4.1
       codes of 164, a 2.5 % error that takes the top margin to 6.23 mV.
     - medium
     - Each search input is converted at least twice for each trial code, and the last conversion counts.
     - Not built yet: the trim search and the trim_mismatch study.
   * - 27
     - The drift table of the change left out ff at 1.62 V and 125 C, one of the architecture's crossings, and the
       trim_mismatch study runs at ss and ff only, not at 1.62 V and -40 C where the top margin is least. Its
       samples also carry comparator offset, 4 mV of which takes 13.18 mV to 9.18 mV.
     - medium
     - The trim_mismatch study adds 1.62 V and -40 C and judges each sample against the range margin less its own
       offset.
     - Not built yet: the trim_mismatch study. The check points of the sizing do not hold ff at 1.62 V.
   * - 28
     - Nothing in the control forces codes 248 to 254 never to occur. With up to 80 ns of comparator delay in a
       100 ns clock, a crossing late in ramp clock 247 can reach the flip-flops after RAMP_RST rises and latch
       248. This touches only inputs above 1.46 V.
     - low
     - The control maps a decision after the last counted edge to 255, and its Icarus tests put CMP edges and short
       pulses in the last two ramp clocks and the first reset clocks.
     - The Icarus cases control-top, control-edge-pulse and control-inside-pulse in tests/control.test, which put
       CMP edges and 30 ns pulses in ramp clocks 246 and 247 and the first reset clock, and the planted fault
       control_late_decision, which judges one clock more, latches 248 and fails them.
   * - 29
     - The comparator's offset is far over its budget. A reviewer who rebuilt the first stage from the change's sizes
       with its own ideal bias legs found 9.46 mV sigma over 40 samples at tt with the input at 160 mV, where the
       hand figure for the pair alone was 1.84 mV. The plain nMOS mirror of 1 by 0.5 um a side added about 9 mV,
       and the followers and their bias sources 2.98 mV.
     - high
     - The whole first stage is sized against an input-referred hand estimate of every matched device and a
       40-sample mismatch run, with long devices of low gm/I in the mirror and the folded sources and a larger
       pair and followers. We found that the combined models draw only the threshold term, with no voff term,
       so the reviewer's 2.3 times does not apply to signoff's runs. The resized stage gives 3.32 mV over 40
       samples, inside the specification's 4 mV and not inside the architecture's 2 mV, and its delay rose to
       79.2 ns at ss, 1.62 V, -40 C.
     - ``tclsh design/sizing.tcl offset WORK`` (hand 2.41 mV, 40 samples 3.32 mV at tt, seeds 1 to 40) and its
       cases in tests/comparator_sizing.test. Not built yet: the comparator_offset bench on the extracted
       comparator. The case stays open against the 2 mV budget.
   * - 30
     - The delay's margin to the 80 ns row is thin once extraction is counted. The first stage's output is limited by
       its 690 kOhm load, and each fF there added 0.86 ns in the reviewer's deck at ss, 1.62 V, -40 C, so about
       23 fF of wiring would use up what is left of 80 ns. The resistor's own body capacitance is not in its
       model.
     - medium
     - The 40 ns budget stays as the goal at schematic level, and the delay is to be measured with resistors high,
       mismatch samples and an estimate of the output node's capacitance.
     - The hand and simulated delay at every check point in the sizing check, whose ss points have resistors and
       capacitors high. Not built yet: the comparator_delay bench on the extracted comparator.
   * - 31
     - The change stated the column's current as 11.1 uA with about 2.6 uA for the reference, ramp and V_L, where the
       plan gives the reference and V_L 2 uA each.
     - low
     - The sizing gives V_L 1.05 uA, which its 20 kOhm source impedance allows (the dumped 26 nA moves V0 by
       0.5 mV), and the reference 1.0 uA. The budget table lists each branch.
     - The current budget in design/sized/report.txt.
   * - 32
     - The change gave the least tail voltage without its input. The tail falls by 88 mV from 160 to 28 mV input at
       fs, 1.62 V, 125 C in the reviewer's deck, and its systematic offset moved by 3.2 mV over temperature at ss.
     - low
     - The sizing gives the tail voltage with both inputs at 28 mV, the range's lowest level. The gain stage is to
       be built from the mirror's unit fingers at the same current density.
     - The tail voltage at 28 mV in the sizing check. Not built yet: the comparator_offset bench.
   * - 33
     - With CLK stopped the reference's switched-capacitor resistors have no DC path. A gap of well under 1 us
       removes most of the bias, which takes about 80 clocks to return. The control runs on CLK, cannot see the
       gap and marks nothing, so the conversions after a gap give wrong codes unmarked.
     - medium
     - CLK must run without gaps and RESET must follow any stop of CLK, and the manual says so. RESET acts without
       a clock, and the control publishes the first conversion after it with VALID low. A detector of the
       reference's current that would mark such conversions by itself is not built.
     - The Icarus cases control-valid, control-power-up, control-held and control-reset-mid in tests/control.test,
       and *Control of the column*, section Clock and reset. Not built yet: the reference bench's clock-gap run.
   * - 34
     - With the guard ring as the only tap, wide fingers failed LU.2 or LU.3 in Magic's full DRC.
     - low
     - Tap stripes in the rows where the ring does not reach, and a ring tap pitch of at most 30 um.
     - The layout-drc-full cases in tests/layout.test, and tests/latchup.test.

The first review also found no fault in divider, kT/C and ramp noise, reset-switch leakage, area, or the mismatch
budgets of 2 % for the mirror and 2 mV for the comparator. It did not show whether CI fits in 60 minutes, so only
the transitions bench runs transistor-level conversions. The review of version 3 found no fault in the naming of
the kit's skewed sections or in the follower gain at 292 mV, and did not run start-up, comparator delay or offset,
or the reset at the skewed sections. The review of the change of row 20 found no fault in the DNL from gain at
6.1 mV (+0.348 LSB, +0.354 LSB with its worst landing error), the bottom margin (14.43 mV at V0 = 24.31 mV), the
widest code (6.349 mV, at least 189 codes over the range), missing codes, the follower's compression at cold and
low supply (the ramp top 308.5 mV there), or the reference's temperature law (2.149 over the range, and VGS/R
rising 4.5 %). It pointed at two labelling slips in the change's summary and at the plan's "+0.15 LSB", which is
0.145 LSB. The review of the comparator's change found no fault in the follower's gain at 292 mV (0.806 to 0.808
at 1.62 V), the folded sources' headroom without the nMOS cascode (137 mV at sf, 1.62 V, -40 C against about 80 mV
needed), the first stage's gain and linearity (8.8 to 9.6, changing by less than 1 % from 28 to 292 mV), the
threshold's bow against common mode (0.016 LSB), the supply rejection (0.28 mV per volt) or the delay against
common mode. It noted that the combined models give the load resistor 885 kOhm with no temperature change, against
686 kOhm in the ngspice library, which row 16 covers.
