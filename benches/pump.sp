* pump bench: output current against N, up and down apart
*------------------------------------------------------------------------------
* pump.sp  charge pump current for N = 10 to 18
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param ratio   = 10
.param up_on   = 1
.param down_on = 0

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xcharge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd 0
+ charge_pump
xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
* other bias outputs into diode loads at about 10 uA
rregulator_load  i_regulator  0 60k
rcomparator_load i_comparator 0 60k
rbuffer_load     i_buffer     0 60k

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* The filter holds VCTRL at mid-window (tap 8.5); a source stands for it, and
* its current is the pump's output.
vsupply   vdd 0 dc {vdd}
vcontrol  vctrl 0 dc {0.64 * vdd}
venable   enable_source 0 dc {vdd}
renable   enable_source enable 1k
* up and down as the PFD drives them, complementary pairs
vup       up_source 0 dc {vdd * up_on}
rup       up_source up 1k
vup_b     up_b_source 0 dc {vdd * (1 - up_on)}
rup_b     up_b_source up_b 1k
vdown     down_source 0 dc {vdd * down_on}
rdown     down_source down 1k
vdown_b   down_b_source 0 dc {vdd * (1 - down_on)}
rdown_b   down_b_source down_b 1k
vratio0   ratio0_source 0 dc {vdd * (ratio - 2 * floor(ratio / 2))}
rratio0   ratio0_source ratio0 1k
vratio1   ratio1_source 0 dc {vdd * (floor(ratio / 2) - 2 * floor(ratio / 4))}
rratio1   ratio1_source ratio1 1k
vratio2   ratio2_source 0 dc {vdd * (floor(ratio / 4) - 2 * floor(ratio / 8))}
rratio2   ratio2_source ratio2 1k
vratio3   ratio3_source 0 dc {vdd * (floor(ratio / 8) - 2 * floor(ratio / 16))}
rratio3   ratio3_source ratio3 1k
vratio4   ratio4_source 0 dc {vdd * floor(ratio / 16)}
rratio4   ratio4_source ratio4 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* The pump's current into VCTRL is i(vcontrol), positive while up pumps.
* Each ratio is solved with up alone and down alone.
.control
set num_threads=1
foreach n 10 11 12 13 14 15 16 17 18
  alterparam ratio = $n
  alterparam up_on = 1
  alterparam down_on = 0
  reset
  op
  let current = i(vcontrol)
  echo "pump_up_n$n = $&current"
  alterparam up_on = 0
  alterparam down_on = 1
  reset
  op
  let current = -i(vcontrol)
  echo "pump_down_n$n = $&current"
end
.endc
.end
