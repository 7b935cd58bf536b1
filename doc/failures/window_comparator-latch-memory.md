# Window comparator: decision memory from the output latch

A slow VCTRL ramp tripped the comparator at +3.3 mV going up and -3.6 mV going down.
The NAND set-reset latch loaded the two strong-arm nodes with state-dependent capacitance, which favoured the previous decision.
Equal inverters now buffer both nodes into a NOR latch, and the hysteresis is below the 0.5 mV ramp step.
