# Model: phase step missed the transistor loop by 29%

The first comparison of the model with the whole transistor loop at tt gave a settling time of 0.45 µs against 0.61 µs and an overshoot of 160 ps against 225 ps, a gap of 28.8% (bench loop on scratch copies of commit d8fb08f).
The model carried the pump's zero-skew charge (−0.44 fC a cycle) but not the ring's start-up: the band bank's off units float, and at a held VCTRL the ring's frequency creeps up by about 1.8 MHz over the first 1.2 µs after it starts, which the loop bench's run includes.
The loop bench now measures that creep on the vco alone from the same start (deck drift) and the model adds it to the tuning curve, and takes the initial VCTRL where the curve plus the creep gives the preset frequency; the gap at tt fell to 0.9%.
