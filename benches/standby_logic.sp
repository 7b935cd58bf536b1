* standby bench: pll_control from reset into standby, gate level
*------------------------------------------------------------------------------
* standby_logic.sp  pll_control's flow netlist in standby, supply current
*------------------------------------------------------------------------------
* pll_control is the stock flow's netlist after clock tree synthesis, as kit
* cells with wire loads estimated from the placement (pll_control.spice,
* written by benches/standby_logic.tcl). Its inputs are driven as the macro
* and the fabric drive them in standby: ref through 50 ohm, the other inputs
* through 1 kohm from the logic's supply, standby asked, the register port
* idle on the status address, the comparators, the window flag and feedback
* low, since those blocks are off or held in reset. Reset releases at 5 ns,
* the logic reaches standby and stops its gated clock within three ref
* cycles, ref runs on to 180 ns and then stays low, which gives the leakage.
* logic_header.spice is the corner's header with the logic devices on
* shared models (tools/shared_models.py), which cuts the set-up from many
* minutes and gigabytes to seconds.
.include logic_header.spice
.include pll_control.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xlogic above_dac above_high address0 address1 address2 band0 band1 band2
+ dac0 dac1 dac2 dac3 enable feedback in_window locked
+ precharge r_select0 r_select1 ratio0 ratio1 ratio2 ratio3 ratio4
+ read_data0 read_data1 read_data2 read_data3 read_data4 read_data5 read_data6 read_data7
+ ref reset_b reset_n standby strobe write_data0 write_data1 write_data2
+ write_data3 write_data4 write_data5 write_data6 write_data7 write_enable vdd 0 pll_control

* analog switch gates and wire, the flow's output load
cratio0    ratio0    0 20f
cratio1    ratio1    0 20f
cratio2    ratio2    0 20f
cratio3    ratio3    0 20f
cratio4    ratio4    0 20f
cband0     band0     0 20f
cband1     band1     0 20f
cband2     band2     0 20f
cselect0   r_select0 0 20f
cselect1   r_select1 0 20f
cdac0      dac0      0 20f
cdac1      dac1      0 20f
cdac2      dac2      0 20f
cdac3      dac3      0 20f
cenable    enable    0 20f
cprecharge precharge 0 20f
cstrobe    strobe    0 20f
creset     reset_b   0 20f
clocked    locked    0 20f
* fabric's read register
cread0     read_data0 0 20f
cread1     read_data1 0 20f
cread2     read_data2 0 20f
cread3     read_data3 0 20f
cread4     read_data4 0 20f
cread5     read_data5 0 20f
cread6     read_data6 0 20f
cread7     read_data7 0 20f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd}

* fabric's drivers: standby asked, status address, no write
vinputs    input_high 0 dc {vdd}
rstandby   standby    input_high 1k
raddress2  address2   input_high 1k
raddress1  address1   0 1k
raddress0  address0   0 1k
rwrite     write_enable 0 1k
rdata7     write_data7 0 1k
rdata6     write_data6 0 1k
rdata5     write_data5 0 1k
rdata4     write_data4 0 1k
rdata3     write_data3 0 1k
rdata2     write_data2 0 1k
rdata1     write_data1 0 1k
rdata0     write_data0 0 1k

* analog outputs in standby
rin_window  in_window  0 1k
rabove_high above_high 0 1k
rabove_dac  above_dac  0 1k
rfeedback   feedback   0 1k

* reset released 5 ns ahead of the first rising ref edge
vreset reset_source 0 pwl(0 0 5n 0 5.1n {vdd})
rreset reset_source reset_n 1k

* reference, 50 MHz through 50 ohm, 9 cycles from 10 ns
vref ref_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 9)
rref ref_source ref 50

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* The operating point is taken in reset with ref low. The flip-flops
* without a reset are set by the gated clock, which runs in reset. Only the
* written vectors are kept, since the netlist has some 10,000 nodes. Gear
* integration is used because trap leaves the supply current ringing point
* to point after each edge, which spoils an average between edges; bypass
* skips the cells whose terminals have not moved.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
option klu
option bypass=1
save i(vsupply) i(vref) v(ref_source) v(ref) v(vdd) v(xlogic.gated_clock)
+ v(enable) v(reset_b) v(read_data4) v(read_data5) v(read_data6) v(read_data7)
tran 10p 200n 0 1n
wrdata standby_logic.dat i(vsupply) i(vref) v(ref_source) v(ref) v(vdd) v(xlogic.gated_clock)
+ v(enable) v(reset_b) v(read_data4) v(read_data5) v(read_data6) v(read_data7)
.endc
.end
