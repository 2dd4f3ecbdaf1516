* The control as a d_cosim instance of build/rtl/adc_control.so, with bridges that follow the supply.

.subckt adc_control VDD VSS CLK RESET CMP RAMP_RST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID DONE

* The bridges work in fractions of the supply, so that their threshold and high level follow VDD at every
* corner. The deck gives the model adc_control_cosim, because $ROOT is replaced only in the deck that runs.
Bclk clk_fraction 0 V = V(CLK, VSS) / V(VDD, VSS)
Breset reset_fraction 0 V = V(RESET, VSS) / V(VDD, VSS)
Bcmp cmp_fraction 0 V = V(CMP, VSS) / V(VDD, VSS)
Ainputs [clk_fraction reset_fraction cmp_fraction] [clk_logic reset_logic cmp_logic] fraction_to_logic

* The library lists the outputs most significant bit first.
Acontrol [clk_logic reset_logic cmp_logic]
+ [ramp_rst_logic code7_logic code6_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic
+ valid_logic done_logic] adc_control_cosim

Aoutputs [ramp_rst_logic code0_logic code1_logic code2_logic code3_logic code4_logic code5_logic code6_logic
+ code7_logic valid_logic done_logic]
+ [ramp_rst_fraction code0_fraction code1_fraction code2_fraction code3_fraction code4_fraction code5_fraction
+ code6_fraction code7_fraction valid_fraction done_fraction] logic_to_fraction
Bramp_rst RAMP_RST VSS V = V(ramp_rst_fraction) * V(VDD, VSS)
Bcode0 CODE0 VSS V = V(code0_fraction) * V(VDD, VSS)
Bcode1 CODE1 VSS V = V(code1_fraction) * V(VDD, VSS)
Bcode2 CODE2 VSS V = V(code2_fraction) * V(VDD, VSS)
Bcode3 CODE3 VSS V = V(code3_fraction) * V(VDD, VSS)
Bcode4 CODE4 VSS V = V(code4_fraction) * V(VDD, VSS)
Bcode5 CODE5 VSS V = V(code5_fraction) * V(VDD, VSS)
Bcode6 CODE6 VSS V = V(code6_fraction) * V(VDD, VSS)
Bcode7 CODE7 VSS V = V(code7_fraction) * V(VDD, VSS)
Bvalid VALID VSS V = V(valid_fraction) * V(VDD, VSS)
Bdone DONE VSS V = V(done_fraction) * V(VDD, VSS)

.model fraction_to_logic adc_bridge in_low=0.5 in_high=0.5
.model logic_to_fraction dac_bridge out_low=0 out_high=1
.ends
