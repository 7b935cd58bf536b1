# Model bench: tuning levels not settled at ss_hot

At ss_hot the last cycles of the top level of band 7 still moved by 0.57%, so the tuning measurement stopped.
After each VCTRL step the regulator overshoots by about 5% in frequency and settles over some 20 ns at ss_hot, against 10 to 15 ns at tt, and each level allowed 16 ns.
Each level now waits 24 ns before its nine measured cycles.
