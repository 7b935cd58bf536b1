# Ladder DAC: supply ripple reached the taps through the mux wells

With the PMOS mux wells on VDD the taps saw the supply at -25 dB at 20 MHz, against -46 dB expected from the 100 kHz filter.
Each tap's source/drain junction to its well coupled VDD into a high-impedance tap node, bypassing the filter.
The wells sit on the filtered top tap, which is above every tap and quiet, and the taps now see -65 dB at 20 MHz.
