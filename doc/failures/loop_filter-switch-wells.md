# Loop filter: switch wells put the supply tone on VCTRL

With the 50 mVpp, 20 MHz tone on the filter's supply alone, VCTRL carried −44.2 dB of the tone and the sideband was −44.6 dBc at tt, a sixth of the −30.5 dBc sideband of the whole bench with VCTRL's neighbours (scratch decks on the schematics of ef2ae43).
The bypass PMOS has its drain on VCTRL, its well on raw VDD and its off gate driven by an inverter on raw VDD, and C2 is only 1.5 pF, so its junction and gate overlap couple the tone straight onto VCTRL.
The wells of all five PMOS switches and the nine logic cells that drive them now sit on a supply filtered by 290 kΩ and a 1.7 pF MOS capacitor inside the filter, which leaves the filter's path below the −72 dBc floor of the bench; R, C and the four settings are unchanged.
