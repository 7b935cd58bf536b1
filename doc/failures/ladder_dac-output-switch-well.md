# Ladder DAC: off output switch put the supply tone on VCTRL

With the 50 mVpp, 20 MHz tone on the ladder's supply alone, VCTRL carried −40.8 dB of the tone and the sideband was −40.7 dBc at tt, the largest of VCTRL's neighbours (scratch path decks on the schematics of 4134287).
The precharge buffer's output switch MPS (40 µm PMOS) has its drain on VCTRL, and its well, the NAND and inverter that hold its gate off, and the off-state pull-ups of the pair's tail and of the sink stack all sat on raw VDD, so its junction and gate overlap coupled the tone onto a node held only by C2.
That well, those two gates and both pull-ups now sit on VDD filtered by 290 kΩ of xhigh poly and a 1.7 pF MOS capacitor inside the ladder, which takes the path to −57 dBc at tt; the switch sees the same DC levels, so precharge is unchanged.
