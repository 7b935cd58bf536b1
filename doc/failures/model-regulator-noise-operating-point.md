# Model bench: regulator noise read at a false operating point

At ss_hot, after the pump resize, the regulator's noise at VREG came out at 0.4 nV/rtHz at 10 kHz against 64 nV/rtHz before, and its jitter share fell from 2.9 to 0.1 ps.
The .noise operating point failed gmin and source stepping, and the transient operating point that ngspice put in its place left the regulator idle; the 100 Mohm source on VCTRL also let leakage move VCTRL 40 mV off its operating point.
The deck now goes straight to gmin stepping (noopiter) and feeds VCTRL through 1 Mohm, and the bench fails any small-signal deck whose log shows a transient operating point.
