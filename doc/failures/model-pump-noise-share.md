# Model bench: pump noise scaled by its on-time share

The pump's noise at N = 18 was scaled by its 2.6% share of the cycle at every frequency, which gave the pump 3.6 ps of jitter at tt against its 1.0 ps budget.
Noise slower than a cycle passes a gated pump only as its mean over the pulse, so it scales with the share squared; only noise white beyond the pulse keeps the share.
The bench now sums the gate's harmonics over the measured spectrum; the pump gave 2.2 ps at tt with the old unit current.
