Parameters of benches/conversion.sp as they stood when pass.out was written

.param clock_period=100n
.param ramp_current=25n ramp_capacitance=2.1p ramp_low=21m divider_top=320k divider_bottom=80k
.param ramp_clock=0
.param input_voltage={(ramp_low + (ramp_clock + 0.5) * ramp_current * clock_period / ramp_capacitance)
+ * (divider_top + divider_bottom) / divider_bottom}
.end
