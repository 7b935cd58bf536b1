# Regulator: ring probe too short at ss_hot

The first run of the ring deck at ss_hot failed: the band probe measured rising edges 2 to 8 in 12 ns, and at the low tap in band 5 the ring ran at 458 MHz, so the measure failed and the bench exited with an error.
The probe's length was fixed for rings near 900 MHz, while the slow corner at the low tap runs at half that.
The probe now runs 20 ns and measures three cycles, and the run after it is sized from the slower tap's expected frequency.
