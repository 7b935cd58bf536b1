# Wake bench: the whole transistor run is too long for one run

The whole macro on transistors with pll_control in d_cosim, from the standby release to 16 reference cycles after lock detect (2.03 µs simulated, release at 0.2 µs), took 2720 s of CPU at tt on a machine loaded with other benches (extracted vco, deck wake_full.sp before commit 410a807).
Each 20 ps step of the macro with the extracted vco costs about 17 ms, and a shortened run (0.2 µs of standby and 0.5 µs after the release) took 647 s, so no honest shortening reaches 30 minutes once settling and lock detect are in.
CI's wake bench now splits the run as the specification allows: a settling run with the oscillator and divider behavioural and fitted at the corner, and the wake with ten reference cycles on transistors (1007 s together); the whole run stays as make wake-full, which took 1762 s at commit e6455db.
