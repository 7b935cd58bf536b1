# Model bench: filter fit missed the loop's VCTRL node by 6.8% at ss, 1.71 V, -40 C

The model bench stopped at ss, 1.71 V, -40 C because the series-RC fit of setting 0 with every block on VCTRL missed the admittance by 6.8% at 10 MHz (settings 1 to 3 by 5.7, 4.8 and 4.2%), over the 5% that the bench accepts.
Cold and slow, the vco's input (the regulator's input pair) adds a negative conductance that rises about as f^2, -7.4 uS at 10 MHz (-4.1 uS with the other blocks), which no passive RC follows; a scratch run with each block left out in turn showed the vco as its source.
The fit now spans 10 kHz to 5 MHz, above the 3.5 MHz that the rows allow a crossover, and misses by 2.0%; the loop gain built from the measured admittance itself gives 45.3 deg there, the 5 MHz fit 45.1 deg and the old 10 MHz fit 44.5 deg (continuous loop, N = 11, band 6, scratch calculation on the decks of commit 24c8e03).
