* divider count and clk_out behind the output buffer at the lowest precharge VREG
*------------------------------------------------------------------------------
* divider_low.sp  buffer, divider and clk_out at the lowest tap
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
* The ladder's buffer precharges VCTRL to DAC tap 0 (0.47 VDD), the lowest
* voltage that precharge can set, and the ring runs in band 7, its fastest,
* so that the buffer sees the fastest edges at the lowest VREG. clk_out drives
* the fabric's 200 fF and must toggle there with a sound duty cycle.
xbias     enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
xladder   dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd 0 ladder_dac
xfilter   vctrl r_select0 r_select1 precharge vdd 0 loop_filter
xvco      vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xbuffer   osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
xdivider  clk_div ratio0 ratio1 ratio2 ratio3 ratio4 reset_b feedback vdd 0 divider
cfabric   clk_out 0 200f
* pfd input: the clock pin of its kit clock gate; the logic's input and wire,
* estimated
xpfd      feedback vdd 0 0 vdd vdd pfd_gated sky130_fd_sc_hd__dlclkp_1
cfeedback_logic feedback 0 5f
* other bias outputs into diode loads at about 10 uA
rpump_load       i_pump       0 60k
rcomparator_load i_comparator 0 60k
* one ring node starts low, off the ring's metastable point
.ic v(xvco.xring.ring_a)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* logic inputs through 1 kohm: N = 10 (01010), band 7, DAC code 0,
* r_select 3, precharge and enable high, and locked high so that clk_out
* runs (pll_control is not in this deck)
vsupply    vdd 0 dc {vdd}
vlogic     logic_high 0 dc {vdd}
renable    enable    logic_high 1k
rlocked    locked    logic_high 1k
rprecharge precharge logic_high 1k
rratio4    ratio4    0 1k
rratio3    ratio3    logic_high 1k
rratio2    ratio2    0 1k
rratio1    ratio1    logic_high 1k
rratio0    ratio0    0 1k
rband2     band2     logic_high 1k
rband1     band1     logic_high 1k
rband0     band0     logic_high 1k
rdac3      dac3      0 1k
rdac2      dac2      0 1k
rdac1      dac1      0 1k
rdac0      dac0      0 1k
rselect1   r_select1 logic_high 1k
rselect0   r_select0 logic_high 1k
* divider released once the ring runs
vreset     reset_source 0 pwl(0 0 20n 0 20.1n {vdd})
rreset     reset_source reset_b 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Five feedback edges of N = 10 come within 280 ns of the release down to
* 180 MHz; 20 ps steps give 50 a cycle up to 1 GHz. The run is looked at
* every 20 ns from 100 ns and stopped once ten feedback edges have followed
* the release, eight whole periods after the first, else at 300 ns.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* KLU: 17% less CPU than the default solver (doc/ci_time.md, 3.6)
option klu
* declared before the first run, so that they outlive it
let half_supply = 0
let check_time = 100n
let running = 1
let last = 0
let count = 0
let rises = 0
let high = 0
let after = 0
save v(osc) v(clk_div) v(clk_out) v(feedback) v(reset_b) v(vreg) v(vctrl) v(vdd)
set check = $&check_time
stop when time > $check
tran 20p 300n 0 20p
while running > 0
  let last = time[length(time) - 1]
  let half_supply = mean(v(vdd)) / 2
  let high = v(feedback) gt half_supply
  let after = time gt 20.1n
  let count = length(high)
  let rises = mean(((high[1,count-1] - high[0,count-2]) * after[1,count-1]) gt 0.5) * (count - 1)
  if (rises ge 10) | (last gt 299.9n)
    let running = 0
  else
    delete all
    let check_time = check_time + 20n
    set check = $&check_time
    stop when time > $check
    resume
  end
end
wrdata divider_low.dat v(osc) v(clk_div) v(clk_out) v(feedback) v(reset_b) v(vreg) v(vctrl) v(vdd)
.endc
.end
