# Ring: enable foot gated from the rippled supply

The foot transistor M7 of the first stage and the pull-up M8 took their gates straight from enable, a VDD-level logic input, so the supply tone moved the foot's on-resistance and with it the first stage's delay; alone this path gave −48.5 dBc at tt, in phase with the VREG path (scratch decks on the schematics of ef2ae43).
A foot that works as a series switch in the ring is part of the oscillator, so its gate must be as quiet as VREG.
M7 and M8 are now driven by a kit buffer on a supply filtered by 290 kΩ and a 1.7 pF MOS capacitor inside the ring, which keeps the full gate drive and leaves the path at the −72 dBc floor; a size-1 buffer delayed the start by 0.35 ns, so the buffer is size 4 (0.12 ns).
