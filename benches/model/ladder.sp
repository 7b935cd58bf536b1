* model bench, ladder taps of the lock window and the DAC step
*------------------------------------------------------------------------------
* ladder.sp  v_dac at every code and v_high
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param code = 0

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd 0 ladder_dac
xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
* comparator inputs on v_high and v_dac, estimated
chigh_load v_high 0 0.2p
cdac_load  v_dac  0 0.2p
* other bias outputs into diode loads at about 10 uA
rpump_load       i_pump       0 60k
rregulator_load  i_regulator  0 60k
rcomparator_load i_comparator 0 60k
* VCTRL on the filter, held at mid-window
vcontrol control_source 0 dc {0.64 * vdd}
rcontrol control_source vctrl 100k

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply    vdd 0 dc {vdd}
venable    enable_source 0 dc {vdd}
renable    enable_source enable 1k
vprecharge precharge_source 0 dc 0
rprecharge precharge_source precharge 1k
vdac0      dac0_source 0 dc {vdd * (code - 2 * floor(code / 2))}
rdac0      dac0_source dac0 1k
vdac1      dac1_source 0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rdac1      dac1_source dac1 1k
vdac2      dac2_source 0 dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rdac2      dac2_source dac2 1k
vdac3      dac3_source 0 dc {vdd * floor(code / 8)}
rdac3      dac3_source dac3 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let tap = v(v_dac)
  echo "ladder_tap$code = $&tap"
end
let tap = v(v_high)
echo "ladder_v_high = $&tap"
.endc
.end
