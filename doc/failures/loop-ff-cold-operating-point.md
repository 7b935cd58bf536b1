# Loop: no operating point at ff_cold

The whole transistor loop at ff_cold (ff, 1.89 V, −40 °C) failed dynamic gmin, true gmin and source stepping in its first probe, and its transient operating point had not finished when the 45-minute bench limit ended the run.
The cause is not found yet. Every block bench finished at ff_cold, but several of them start from supply ramps rather than an operating point, so they do not show which block fails to converge.
Nothing is changed yet, and lock_corners stays on the open list with this case.
