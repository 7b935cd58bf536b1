# pll_control: a stale band that still locks is kept

The acquire time-out case made the kept band stale by slowing the ring 40% in standby at N = 14, but the loop locked again with VCTRL near 1.46 V, above tap 12 and below the 1.5 V dropout limit, so no time-out and no search came.
Acquire accepts any lock, as rule S2 asks, and the comparators are quiet in lock, so a reloaded band that locks outside taps 5 to 9 is kept until lock is lost.
The case now slows the ring 55% at N = 10, where the kept band can't reach the target, and the datasheet page states the behaviour.
