* model bench, pump current for every ratio, up and down apart
*------------------------------------------------------------------------------
* pump.sp  charge pump current against N and VCTRL
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include point.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param ratio   = 10
.param up_on   = 1
.param down_on = 0
.param control = {filter_vctrl}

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
* The up switches' well hangs on a filtered supply that only leaks; at tt,
* 1.89 V, -40 C the operating point otherwise lands with it at 4e8 V.
.nodeset v(xcharge_pump.vdd_quiet)={vdd}

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* The filter holds VCTRL at mid-window (tap 8.5); a source stands for it, and
* its current is the pump's output. hsense turns that current into a voltage
* for .noise.
vsupply   vdd 0 dc {vdd}
vcontrol  vctrl 0 dc {control} ac 1
hsense    sense 0 vcontrol 1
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
* Each ratio is solved with up alone and down alone, then both off for the
* leakage, and last the output noise current in A/rtHz as v(sense).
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
alterparam up_on = 0
alterparam down_on = 0
reset
op
let current = i(vcontrol)
echo "pump_off = $&current"

* the same currents at five levels across the window, at N = 10 and 18
foreach n 10 18
  alterparam ratio = $n
  foreach level 0 1 2 3 4
    alterparam control = {track_level$level}
    alterparam up_on = 1
    alterparam down_on = 0
    reset
    op
    let current = i(vcontrol)
    echo "pump_track_up_n{$n}_level$level = $&current"
    alterparam up_on = 0
    alterparam down_on = 1
    reset
    op
    let current = -i(vcontrol)
    echo "pump_track_down_n{$n}_level$level = $&current"
  end
end
alterparam control = {filter_vctrl}

* noise at N = 18 with up and down both on, as in the reset overlap
set wr_singlescale
set wr_vecnames
alterparam ratio = 18
alterparam up_on = 1
alterparam down_on = 1
reset
noise v(sense) vcontrol dec 10 1k 1g
setplot previous
wrdata pump_noise.dat onoise_spectrum
.endc
.end
