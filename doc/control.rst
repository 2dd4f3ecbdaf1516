Control of the column
=====================

The control is the Verilog module ``adc_control`` in ``rtl/adc_control.v``. It counts the 256 clocks of each
conversion, drives RAMP_RST, passes CMP through two flip-flops and latches the code. It follows *Tunrung
architecture*, sections Conversion and transfer and Blocks (Control), and synthesises to 34 flip-flops. In
ngspice it runs through d_cosim as a library that Verilator builds from the same source.

Ports
-----

=========  =========  ===================================================================================
Port       Direction  Function
=========  =========  ===================================================================================
CLK        in         10 MHz conversion clock. Every rising edge counts, and CLK must run without gaps.
RESET      in         Active high. It acts at once without a clock and is released on a clock edge.
CMP        in         Comparator output, asynchronous to CLK. High means the ramp has passed the input.
RAMP_RST   out        High holds the ramp at V_L. It comes straight from a flip-flop, so it cannot glitch.
CODE[7:0]  out        Code of the last published conversion, held until the next one is published.
VALID      out        High when CODE comes from a conversion after the first one that follows RESET.
DONE       out        High for one clock when CODE and VALID have just changed.
=========  =========  ===================================================================================

Conversion
----------

A conversion is 256 clocks, 248 ramp clocks with RAMP_RST low followed by 8 reset clocks with it high. CMP passes
through two flip-flops. The edge that ends ramp clock k samples it into the first, the next edge moves it into the
second, and the control reads the second during the clock after that. The table counts the rising edges of one
conversion from the one that starts ramp clock 0.

=====  =====================================================================================================
Edge   Event
=====  =====================================================================================================
0      RAMP_RST falls and ramp clock 0 starts
k + 1  CMP at the end of ramp clock k is sampled into the first flip-flop, for k from 0 to 247
k + 3  code k is latched if the second flip-flop reads high for the first time in this conversion
248    RAMP_RST rises and the reset clocks start
251    CODE, VALID and DONE change. Without a latched code, CODE becomes 255.
252    DONE falls
256    RAMP_RST falls and the next conversion starts
=====  =====================================================================================================

A decision in ramp clock k therefore gives code k, from 0 to 247, as in design review row 5. CMP already high
when the ramp starts gives code 0. An input that CMP never passes during the ramp gives 255, which marks an input
above the range, and codes 248 to 254 never occur. CMP sampled at the edges that end the reset clocks is never
judged.

Clock and reset
---------------

The reference's switched-capacitor resistors lose their bias within a microsecond when CLK stops, and need about
80 clocks to come back (*Tunrung architecture*, section Full scale and trim). The control runs on CLK and cannot
see a gap in it. CLK must therefore run without gaps, and RESET must be asserted after any stop of CLK (design
review row 33). The control publishes the first conversion after RESET with VALID low, which covers the
reference's settling.

=======================================  ====================================================================
Event                                    Response
=======================================  ====================================================================
RESET rises                              At once, without a clock, RAMP_RST goes high, CODE to 0, VALID and
                                         DONE low. A conversion under way is dropped unpublished.
RESET falls                              The control leaves reset at the second rising edge after it.
After that                               8 reset clocks, so the first ramp starts 10 clocks after the release.
First conversion after the release       Published with VALID low, 261 clocks after the release.
Later conversions                        Published with VALID high, the first 517 clocks after the release.
=======================================  ====================================================================

Special cases
-------------

The control latches the first ramp clock in which the synchronised CMP reads high and ignores it after that, so
a comparator that falls back and rises again keeps its first decision. A pulse on CMP that no rising edge samples
is not seen. Pulses and glitches during the reset clocks are never judged, including one on the edge that starts
the next ramp. A crossing late in ramp clock 247 that reaches the flip-flops only after RAMP_RST rises, as up to
80 ns of comparator delay allows, reads 255 (design review row 28).

In simulation an X on CMP takes the untaken branch of the decision and never reaches CODE or VALID. A
conversion with X on CMP throughout publishes 255.

Co-simulation in ngspice
------------------------

``make`` builds ``build/rtl/adc_control.so`` from the RTL with ngspice's vlnggen script, which runs Verilator.
``rtl/adc_control.spice`` wraps the library as the subcircuit ``adc_control``, with the ports of the table above
and VDD and VSS. Its bridges work in fractions of the supply, so that its thresholds and logic levels follow VDD
at every corner. The deck that instantiates it gives the d_cosim model line with the library's path under
``$ROOT``, because signoff replaces ``$ROOT`` only in the deck it runs.

``benches/conversion.sp`` converts one input with the control and an analog model of the core,
``benches/conversion_model.spice``. The model is a current into a capacitor, a switch that holds it at V_L, the
4R:R divider and a comparator from a B source, with the values in the deck's ``.param`` lines. It is a test bench,
not a signed-off block. The transitions bench of the core will replace the model's subcircuit with the extracted
core and keep the rest of the deck.

``tclsh checks/conversion.tcl run WORK`` runs the deck at each supply of signoff's corners, with inputs in the
middle of the ramp clocks that it lists, for codes 0, 1, 127, 128, 246, 247 and 255 and one input below V_L. It
judges the second conversion after RESET, which must carry VALID high, and compares its code with the hand value
from the modelled slope. The hand code is the whole number of ramp steps I T / C between V_L and the divided input,
0 below V_L and 255 from ramp clock 248 on. In the run of that command that ``make test`` makes, every one of the
24 conversions agrees with its hand code.

Each input runs in an ngspice of its own. d_cosim in ngspice 45 compares an output's first change with event
memory that it never initialises. A reset inside one ngspice hands the new instance the memory of the last run's
outputs, and an output whose first edge repeats the last run's value is lost. Run that way, DONE lost its first
edge in the fifth of eight inputs, and only in a copy of the project whose paths were longer.

Verification
------------

``make test`` runs each of these. The Icarus cases, the lint and the synthesis are the cases of
``tests/control.test``, which drives ``tests/cases/control/adc_control_bench.v`` and judges what it prints. The
cases of the d_cosim check itself are in ``tests/conversion.test``.

==========================================  =================================================================
Check                                       What it shows
==========================================  =================================================================
Icarus, conversion                          256 clocks between published conversions, 248 with RAMP_RST low
                                            and 8 high, DONE one clock wide, CODE steady between them
Icarus, first ramp clocks                   CMP in ramp clocks 0 to 3, and 1 ns after and before their edges,
                                            gives codes 0 to 3. CMP high at the start gives 0.
Icarus, top of the ramp                     CMP in ramp clocks 246 and 247 gives 246 and 247, in the first
                                            reset clock 1, 50 and 79 ns after its edge gives 255, and none
                                            gives 255
Icarus, pulses and glitches                 30 ns pulses on the edges of ramp clocks 0, 246 and 247 and the
                                            first reset clock, inside ramp clocks 100, 246 and 247, and on
                                            every reset edge, as the section above gives them
Icarus, reset and VALID                     power-up, RESET held, RESET for 30 ns in mid-conversion, and the
                                            restart 10 clocks after the release
Icarus, X on CMP                            no X in CODE or VALID with X on CMP over whole conversions or
                                            during each reset
Verilator lint                              ``verilator --lint-only -Wall`` finds nothing
Yosys synthesis                             34 flip-flops, the number counted by hand from the RTL, and no
                                            latch
d_cosim run                                 ``tclsh checks/conversion.tcl run build/conversion``, as above
Planted faults                              signoff's fault entries control_code_offset (the code read two
                                            high) and control_late_decision (one more clock judged) fail the
                                            Icarus cases, and control_code_offset_cosim fails the d_cosim run
==========================================  =================================================================
