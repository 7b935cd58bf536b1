* The cells of bench model
* vco, extracted by Magic
.subckt vco vctrl vreg vdd vss
.ends
