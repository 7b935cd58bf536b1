# Model: regulator deck's noise operating point at ss_hot

After the ladder, comparator, pump-amplifier and bias-mirror changes the regulator deck failed at ss_hot again: its two .ac operating points converged, but the .noise one, whose devices carry their inner drain and source nodes, failed dynamic gmin stepping, and a scratch run showed that true gmin stepping then settles with the ring off its metastable point and 2.5 times the pass current, which read 28 nV/√Hz at VREG at 10 kHz where the true operating point gives 62 nV/√Hz (schematic, bench model at ss_hot on commit 4f06ea8).
Some node has no DC path once those inner nodes are in, so the matrix is near singular until gmin is stepped away.
The deck now puts 1 pS from every node to ground (gshunt) and starts VCTRL and VREG at the operating VCTRL, and prints the pass current of each analysis, which the bench holds within 1% of the plain operating point's; the model bench then passes at ss_hot and ff_cold with every operating point found by dynamic gmin stepping.
