# Ladder DAC: switched-off buffer leaked onto VCTRL

With precharge low the buffer leaked 6.6 nA into VCTRL at ss_hot through its stacked output switch.
The wide LVT source device leaked hard enough to hold the stack node at the rail, so the series switch saw no reverse gate bias.
The stack nodes are pulled to the opposite rail when the buffer is off, which reverse-biases both series switches, and the leakage is 23 pA at 125 C.
