# Model bench: ISF kicks left a current on the ring node

The first ISF run moved the ring's period by 1.2% at the first kick and its edge fit left 4 ps of residual, so no ISF could be read.
ngspice reads a zero pulse width as the whole run, so the kick source stayed at its peak after the first kick; and without a pulse count it fired a 31st kick inside the run.
The kicks are now 21 ps trapezoids with a 1 ps top and a pulse count, and the residual is 3 fs at tt.
