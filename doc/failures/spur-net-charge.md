# Spur bench: ngspice integral missed the net pump charge

The first bench balanced the pump with `meas tran ... integ i(vmeter)`, which returned -4.2 fC over three cycles where the recorded current held +0.8 fC, so the feedback edge was moved the wrong way.
The pump current is a pair of 0.5 ns pulses whose net is a small difference, and the measure did not integrate the simulator's own time points.
The deck now takes `integ()` of the current as a vector and reads it at the cycle edges, which agrees with the recorded current. The skew that balances each cycle is now found from the pump's own current (see the note on the assumed pump current).
