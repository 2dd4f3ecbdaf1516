* Analog model of the core for benches/conversion.sp: the ramp, its reset to V_L, the divider and the comparator.
* Its values are the .param lines of the deck.

.subckt conversion_model VDD VSS VIN RAMP_RST CMP

* The source gives way within 0.1 V of VDD, as a mirror would, so that the operating point with the switch open
* is finite. The ramp stays far below that.
Bramp VDD ramp I = ramp_current * min(1, max(0, V(VDD, ramp) / 0.1))
Cramp ramp VSS {ramp_capacitance}

Vlow low VSS {ramp_low}
Breset_fraction reset_fraction 0 V = V(RAMP_RST, VSS) / V(VDD, VSS)
Sreset ramp low reset_fraction 0 reset_switch
.model reset_switch sw vt=0.5 vh=0 ron=100 roff=1e12

Rtop VIN divided {divider_top}
Rbottom divided VSS {divider_bottom}

Bcompare CMP VSS V = V(ramp) > V(divided) ? V(VDD, VSS) : 0
.ends
