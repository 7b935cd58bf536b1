# Model: relock never detected after a cycle slip

On a test corner with a low pump current, the supply-step relock came out infinite at N = 10 to 14, although the loop had settled.
The precharge error made the loop slip two cycles, and the lock detector compared feedback edge k with reference edge k, which then stayed 40 ns apart.
The detector now takes the error to the nearest reference edge, as the tri-state detector's pulses show it.
