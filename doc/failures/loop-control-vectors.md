# Loop bench: preset lost between control-block runs

The refined VCTRL preset came out empty ("no such vector lock_voltage") and the deck went on with the first estimate.
A vector made by let after a tran lives in that run's plot, and the next tran makes a new current plot, so the probe between estimate and refinement hid it.
Every vector that spans runs is now declared before the first tran, in the constant plot.
