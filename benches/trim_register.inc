.subckt trim_register clk reset d0 d1 d2 d3 trim0 trim1 trim2 trim3 vhigh={vdd}
* INPUTS, one threshold at half the level
ain [clk reset d0 d1 d2 d3] [clk_bit reset_bit data0 data1 data2 data3] trim_level_in

* BITS, loaded on the rising edge of CLK
* RESET is asynchronous and holds the code at 1000 over any clock edge. The initial states are the
* reset code as well, so a register whose RESET is low at the operating point starts from 1000 too.
abit0 data0 clk_bit null reset_bit state0 null trim_cleared
abit1 data1 clk_bit null reset_bit state1 null trim_cleared
abit2 data2 clk_bit null reset_bit state2 null trim_cleared
abit3 data3 clk_bit reset_bit null state3 null trim_set

* OUTPUTS
* ngspice lowers trtol from 7 to 1 in a deck with an XSPICE device, so every transient that uses the
* register takes shorter steps than it would without it.
* The outputs are sources to ground. In AC they hold the TRIM pins still, so a ripple on VDD does not
* reach them as it would through a register supplied from VDD.
aout [state0 state1 state2 state3] [trim0 trim1 trim2 trim3] trim_level_out

.model trim_level_in adc_bridge(in_low={vhigh/2} in_high={vhigh/2})
.model trim_level_out dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2})
.model trim_cleared d_dff(ic=0)
.model trim_set d_dff(ic=1)
.ends trim_register
