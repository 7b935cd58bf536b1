# Spur bench: no balance at ss_hot, N = 17, after the pump began to track VCTRL

In CI's run of commit 8300735 the spur bench gave up at ss_hot, N = 17: five runs between 2 and 38 ps of skew gave -0.44 to +0.20 fC in no order, so reference_spur had no value there.
A sweep of that case in 5 ps steps showed the cycle's charge jumping by up to 0.5 fC between neighbouring skews with steps of up to 200 ps, with the circuits of commit 24c8e03 as with the new ones; the running ring's state at the pulses followed the step sequence. The old pump balanced near 55 ps, where its first run happened to land within the tolerance, and the new one balances near 49 ps.
The runs now take steps of 30 ps at most, with which the charge rises smoothly with the skew (scratch sweep, ss_hot, N = 17), at about 1.85 times the CPU of a run.
