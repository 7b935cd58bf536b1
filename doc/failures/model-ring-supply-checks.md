# Model bench: ring supply deck's cheaper circuit and short tone checks

A copy of the ring supply deck with only loop_filter on VCTRL, to save CPU, settled with VCTRL at 0.31 V and VREG at 0.40 V from a 1.118 V source through 1 Mohm, at tt, with or without node sets; the deck keeps every block on VCTRL, as the regulator deck does.
Tone checks of a single period at 2 and 5 MHz gave K_vdd from -3 to -15 MHz/V as the order of the drift fit changed, since the band bank's creep after the ring starts outweighs the tone there.
The checks were run again with two tone periods, which hold within 15% over the drift orders (scratch decks, commit 6468ca9).
