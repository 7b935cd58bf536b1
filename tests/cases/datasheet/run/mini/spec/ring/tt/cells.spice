* The cells of bench ring
* vco, extracted by Magic
.subckt vco vctrl vreg vdd vss
.ends
* output_buffer
.subckt output_buffer osc clk_out vdd vss
.ends
