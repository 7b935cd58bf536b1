* The cells of bench spur
* pfd
.subckt pfd ref feedback vdd vss
.ends
* vco, extracted by Magic
.subckt vco vctrl vreg vdd vss
.ends
