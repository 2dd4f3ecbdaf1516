Conversions of the control RTL under d_cosim with an analog model of the ramp and comparator

.param clock_period=100n
.param ramp_current=25n ramp_capacitance=2.1p ramp_low=21m divider_top=320k divider_bottom=80k
* The ramp clock in whose middle the divided input lies, which checks/conversion.tcl sets for each run.
.param ramp_clock=0
.param input_voltage={(ramp_low + (ramp_clock + 0.5) * ramp_current * clock_period / ramp_capacitance)
+ * (divider_top + divider_bottom) / divider_bottom}
.options noinit

* signoff replaces $ROOT in the deck it runs, as checks/conversion.tcl does, so the d_cosim model is given here.
.model adc_control_cosim d_cosim simulation="$ROOT/build/rtl/adc_control.so"
.include "$ROOT/rtl/adc_control.spice"
.include "$ROOT/benches/conversion_model.spice"

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {clock_period/2} 1n 1n {clock_period/2-1n} {clock_period})
* RESET rises after time zero, because the Verilog model does not take a level already high at its first step
* for an edge.
Vreset reset 0 pulse(0 {vdd} {clock_period/10} 1n 1n {clock_period} 1)
Vin vin 0 {input_voltage}
Xcontrol vdd 0 clk reset cmp ramp_rst code0 code1 code2 code3 code4 code5 code6 code7 valid done adc_control
Xcore vdd 0 vin ramp_rst cmp conversion_model

* The run ends a clock after the DONE of the second conversion, which *Control of the column*, section Clock
* and reset, times from RESET's release. The 5 ns step bounds the comparator's timing error far inside the half
* clock that the inputs keep from a clock edge.
.tran 5n {520*clock_period}

.control
save vdd vin done valid code0 code1 code2 code3 code4 code5 code6 code7
run
let half = 0.5 * v(vdd)[0]
meas tran done_at when v(done)=$&half fall=2
meas tran input find v(vin) at=$&done_at
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5 code6 code7
  meas tran level find v($bit) at=$&done_at
  if level > half
    let code = code + weight
  end
  let weight = 2 * weight
end
meas tran valid_level find v(valid) at=$&done_at
let valid_fraction = valid_level / v(vdd)[0]
echo vin = $&input
echo code = $&code
echo valid = $&valid_fraction
.endc
.end
