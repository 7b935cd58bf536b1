# Wake bench: the gate run on transistors costs 22 CPU minutes

The gate run with the whole macro on transistors, from standby through lock to standby again (1.39 µs simulated), took 1322 s of CPU at tt (bench wake, commit 6ff3358), which with the bench's other runs made 2238 s.
Lock comes about 25 reference cycles after the divider's start, after a 20-cycle precharge that pll_control fixes, so the run can't be cut much, and every 20 ps step carries the extracted vco.
The gate run now takes the settling run's behavioural oscillator and divider with the output buffer on transistors, and steps of 40 ps at most (460 s); the whole run stays as make wake-gate-full.
