# Charge pump: mismatch sample needed 300 ps of static phase offset

One fixed-seed mismatch sample at tt balanced only with the feedback edge 210 to 300 ps late, and its charge excursion was 3.4 fC a cycle against 0.4 fC without mismatch.
The minimum-width PFD drivers set slow, mismatch-sensitive switch edges, and the small input pair of the dummy amplifier let the dummy node sit millivolts off VCTRL, so the up node swapped charge with VCTRL at each pulse.
The drivers were widened 2.4 times at the same skew ratio and the amplifier pair grown to 16/2 um, which brought that sample to 41 ps and 0.86 fC; one sample of ten (seed 6) still needs 280 ps and shows 3.6 fC, and stays open.
