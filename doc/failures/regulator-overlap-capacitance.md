# Regulator: overlap capacitance missing from the equation

The equation read 2 to 3 dB low between 0.3 and 3 MHz at every corner.
ngspice's BSIM4 cgd, cgs and cgb are intrinsic only, so the 5 fF overlap of the VCTRL-side input devices was lost, and with it the supply ripple that X couples onto VCTRL through the 10 kohm source.
The equation adds cgdo, cgso and cgbo from the operating point and keeps VCTRL as a node with its source resistance and filter capacitance.
