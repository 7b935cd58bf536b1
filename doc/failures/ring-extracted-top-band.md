# Ring: extracted top band short of 900 MHz at tap 9

On the extracted vco of commit c7b50de the fastest band reached only 795.7 MHz at tap 9 at ss_hot (1123.6 MHz at tt, 1599.3 MHz at ff_cold), so pll_control, which accepts a band only at or below tap 9, could not capture 900 MHz there; band 0 at tap 5 gave 170.1 MHz at ss_hot and 398.9 MHz at ff_cold (bench oscillator, signoff sim, extracted).
The drawn wiring, 20 to 28 fF on each ring node and 3.2 to 5.7 fF on each of the seven switch nodes, adds about 15% to the node in band 7, whose own capacitance is mostly the gates and drains of the stages; so wiring cuts alone could not gain the 16.5% needed, while the low end had more than 20% to spare.
Attempt 1 (commit c1cbddd): ring NMOS at the minimum length, 10/0.15 um in four fingers instead of 12/0.30 um, for more current and less gate load, everything else unchanged; scratch decks of the ring alone from a VREG source had put band 7 at tap 9 up by 21% at ss_hot and band 0 at tap 5 up by 18% at ff_cold. Extracted, bench oscillator: ss_hot accept_high_mhz 953.2, low_mhz 186.2, high_mhz 1132.5, overlap_pct 34.3, accept_overlap_pct 12.3; ff_cold 2027.4, 473.0, 2379.0, 33.0, 11.9; tt 1384.8, 290.4, 1641.3, 35.8, 13.1. The goal (accept_high_mhz at least 927, low_mhz at most 485, both overlaps at least 3%) is met at every corner, by 2.8% at ss_hot and 2.5% at ff_cold.
Attempt 2 (commit 90d771f), for margin at both ends: the units 5% larger in capacitance (7.50 down to 4.07 um square) and their switches 15% narrower (6.6 down to 2.05 um, on-resistance times unit near 18 ps), which lowers band 0 and lightens band 7; the bank rows keep the MIMs 1.8 um apart. Extracted, bench oscillator: ss_hot accept_high_mhz 973.8, low_mhz 179.5, high_mhz 1156.5, overlap_pct 33.0, accept_overlap_pct 11.2; ff_cold 2063.4, 456.2, 2420.4, 32.7, 11.5; tt 1412.5, 279.9, 1673.5, 34.5, 12.6. The goal is met at every corner, by 5.0% at ss_hot and 5.9% at ff_cold, and this is the design kept.
