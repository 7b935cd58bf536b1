# Output buffer: clock path stalled at slow and cold

At the slow, cold crossing (ss, 1.71 V, -40 C) with VREG = 1.0 V the clock path stopped while the divider path still toggled.
The enable NOR in the VREG domain (1 um LVT NMOS) could not pull its 20 fF load, the level shifter gate and the pull-down predriver, below 0.76 V within a half period, so the level shifter never flipped.
The NOR has 2 um NMOS and 6 um PMOS, the level shifter 6 um LVT NMOS against 0.84 um PMOS, and the input inverter 1.1 um NMOS; the path now runs at VREG = 1.2 V there with a 53% duty cycle, but at 1.0 V it toggles with a 79% duty cycle, which stays open.
