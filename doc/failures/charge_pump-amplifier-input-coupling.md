# Charge pump: dummy amplifier input put the supply tone on VCTRL

With the tone on the pump's supply alone, VCTRL carried −49.6 dB of the tone and the sideband was −49.1 dBc at tt (scratch path decks on the schematics of 4134287).
The amplifier that holds the dummy branch at VCTRL takes VCTRL on the gate of Mamp_in, whose drain follows VDD through the PMOS mirror diode, so its gate-drain capacitance drove the tone into VCTRL.
Mamp_in now reads VCTRL through 500 kΩ of xhigh poly with 0.1 pF of MIM to ground, which takes the path to −61 dBc; the rest is the up switch's well on VDD. The dummy follows VCTRL 0.1 µs late, which the loop, two decades slower, does not see; unit current, input diode and ratio weights are unchanged.
