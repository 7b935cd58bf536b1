# Window comparator: VCTRL steps coupled into the references

After a 10 mV VCTRL step the comparators decided wrongly at +-5 mV at ff_cold, 17 ns later.
The step coupled through the input pair's shared tail into v_high and v_dac, whose ladder source impedance of about 150 kOhm let the error last beyond one strobe period.
Each tail now has a 0.5 pF capacitor, v_high has a 2 pF MOS capacitor, v_dac 0.1 pF, and the off precharge buffer's pair has its tail tied to the rail.
