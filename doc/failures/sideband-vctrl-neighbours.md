# Sideband: VCTRL's neighbours carry the supply tone

With ladder_dac, window_comparator and charge_pump on VCTRL as in the PLL, the sideband bench read −30.5, −29.8 and −29.8 dBc at tt, ss_hot and ff_cold on the release 0.1 ring and filter, where the bench with loop_filter alone on VCTRL had read −36.2, −35.0 and −35.6 dBc (schematic).
C2 is 1.5 pF and the regulator passes VCTRL to VREG at about 0 dB at 20 MHz, so the few femtofarads that each neighbour puts between VDD and VCTRL (the DAC buffer's off output switch, the comparators' input pairs into resistor loads on VDD, the pump's amplifier input) add up to −32.5 dBc, against −42.2 dBc from the regulator itself.
The bench now carries the neighbours, the filter's switch wells and the ring's foot were moved to quiet supplies (row met by about 3 dB), and mends in the neighbours that reach −41.2 dBc at tt are proposed in 'Ring oscillator and band bank', Section 4.5; the −40 dBc stretch goal stays missed until they are made.
