# Model: phase step missed the transistor loop at ff_cold

At ff_cold the model settled in 0.390 µs against 0.307 µs and undershot by 149 ps against 125 ps, a gap of 27.3% (schematic, bench loop at ff_cold on commit 188ab50; tt 6.7% and ss_hot 5.4% in the same round). The transistor undershoot lies just past the 100 ps settling threshold, so 25 ps of it moves the settling time by a quarter.
The ring was not the cause: a preset-held run of the whole macro drifted as the drift deck does, and clk_out's frequency per cycle followed the tuning curve and drift from the loop's own VCTRL within a constant 0.1 MHz. The charge path was. The filter deck held VCTRL at 0.64·VDD (1.21 V at ff_cold) while the loop locks at 1.095 V, where the pass gates give R 3.4% higher (12.67 against 12.25 kΩ). And a replay of the loop's own reference and feedback edges into the PFD, pump, filter and every block on VCTRL showed the pump delivering 0.1 to 0.3 fC a cycle more down charge than the charge deck, whose VCTRL carried a 0.2 pF capacitor in place of the vco, ladder and comparators: with the ring running the zero-skew charge was −0.53 fC against −0.43 fC, moving by a few tenths of a femtocoulomb with the DAC code and the ring's start.
The filter deck now holds VCTRL at the loop's lock voltage in the loop bench, and the charge deck carries every block on VCTRL with the ring running and the DAC code that the loop bench leaves; the loop bench then gave 14.0% at ff_cold and 4.9% at ss_hot (commit 5be5a9c) and 6.7% at tt (commit b43aeb5).
