# Window comparator: input pairs put the supply tone on VCTRL

With the tone on the comparators' supply alone, VCTRL carried −44.8 dB of the tone and the sideband was −44.7 dBc at tt (scratch path decks on the schematics of 4134287).
The VCTRL input devices MA_high and MA_dac drain into resistor loads on VDD, so their drains follow the supply, and their gate-drain capacitance drove that tone into VCTRL.
Both gates now read VCTRL through 500 kΩ of xhigh poly with 0.1 pF of MIM to ground, a 0.15 µs low-pass, which takes the path to −71 dBc and the strobe kickback on VCTRL from 79 µV to under 1 µV peak to peak; offset and decision time are unchanged, and a ramp sees the 0.15 µs lag (scratch comparator deck, tt).
