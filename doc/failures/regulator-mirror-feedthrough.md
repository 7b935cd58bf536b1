# Regulator: supply feed of the amplifier output missing from the closed form

Eq. (1) of Heo and Jeong refers all of G1 to VDD. With only the input pairs' gds imbalance added as a supply current at X, the closed form read 1.6 dB low below 1 MHz at tt (release 0.1 operating point), and its bias-ripple term was 25% small.
The gate overshoots VDD by g_feed/G1, and that overshoot times gm5 competes with g_o5. Each pair's tail moves with VDD through the drains' gds, and the two halves of a pair, whose drains sit at different voltages, differ by 3% in gm. The bias ripple reaches X through the mirror's ratio error, which the droop of its diode node through the pairs' gds enlarges.
The lumped g_feed and g_bias_feed now carry the tail motion, the pairs' gm and gds difference and the mirror error, and match a nodal solve of every amplifier transistor within 1.5% at all three corners.
