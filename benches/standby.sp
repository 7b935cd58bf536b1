* standby bench: supply current of the whole macro in standby
*------------------------------------------------------------------------------
* standby.sp  whole macro held in standby, supply current
*------------------------------------------------------------------------------
* pll_control holds these levels in standby: enable, precharge, strobe,
* reset_b and locked low, and ratio, r_select, band and dac at the codes
* kept from the last lock. The ladder and its filter stay powered, and ref
* keeps running, since the logic needs it to see the standby exit; the pfd
* stops it at its clock gate. pll_control is not in this deck: its current
* is simulated on the flow's netlist in standby_logic.sp.
.include header.spice
.include cells.spice
.include didfabricpll.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xdut ref clk_out vreg in_window above_high above_dac feedback
+ ratio0 ratio1 ratio2 ratio3 ratio4 band0 band1 band2 r_select0 r_select1
+ dac0 dac1 dac2 dac3 enable precharge strobe reset_b locked vdd 0 didfabricpll
cfabric clk_out 0 200f
* synchroniser D pins of pll_control, 1.7 fF in the kit's Liberty, and wire
cin_window  in_window  0 3f
cfeedback   feedback   0 3f
cabove_high above_high 0 3f
cabove_dac  above_dac  0 3f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd}

* kept codes: N = 18 (10010), r_select 3, band 4, DAC code 7
vlogic     logic_high 0 dc {vdd}
rratio4    ratio4    logic_high 1k
rratio3    ratio3    0 1k
rratio2    ratio2    0 1k
rratio1    ratio1    logic_high 1k
rratio0    ratio0    0 1k
rselect1   r_select1 logic_high 1k
rselect0   r_select0 logic_high 1k
rband2     band2     logic_high 1k
rband1     band1     0 1k
rband0     band0     0 1k
rdac3      dac3      0 1k
rdac2      dac2      logic_high 1k
rdac1      dac1      logic_high 1k
rdac0      dac0      logic_high 1k

* standby controls
renable    enable    0 1k
rprecharge precharge 0 1k
rstrobe    strobe    0 1k
rreset     reset_b   0 1k
rlocked    locked    0 1k

* reference, 50 MHz through 50 ohm, still for the first 40 ns
vref ref_source 0 pulse(0 {vdd} 40n 100p 100p 9.9n 20n)
rref ref_source ref 50

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* The operating point is the settled standby state: every node, the ladder
* filter's included, starts there, so no run waits for its 2 us. It is found
* by gmin stepping (noopiter), since a plain Newton start lands on a false
* point with VCTRL above the supply; and that finds the comparators' output
* latches at their metastable point, drawing 24 uA, so the latches start
* from a decision (which one does not matter to the current). The run stays
* still until ref starts, which gives the static part, and then six ref
* cycles give the switching part.
.options noopiter
.ic v(above_high)=0 v(above_dac)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 10p 162n 0 50p
wrdata standby.dat i(vsupply) i(vlogic) v(ref) v(vdd)
.endc
.end
