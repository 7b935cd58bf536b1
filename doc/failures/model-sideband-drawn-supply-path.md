# Model bench: sideband under the drawn vco's by 4 to 5.5 dB

With the band decoder's term added, the model's open-loop sideband in band 5 at tt read -44.9 dBc at 20 MHz, against -39.4 dBc in a tone deck on the drawn vco, 4.1 and 4.3 dB under it at 5 and 100 MHz, and within 0.1 dB of it at 2 MHz (scratch decks, commit 6468ca9).
The decoder's term agrees with the tone decks; the model's VDD→VREG, from the regulator deck on the vco's schematic twin, gives -41.3 dB at 20 MHz where the drawn vco carries -38.2 dB on VREG, a gap that is 0.2 dB at 2 MHz and grows with frequency, likely from the drawn wiring's couplings.
Nothing was changed: the drawn vco's VDD→VREG is not in the model bench yet, and the item is on the open list.
