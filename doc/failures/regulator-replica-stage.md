# Regulator: replica stage taken as one M-th of the pass device

The closed form with the replica pass device as the main one divided by M missed the .ac by 2.1 dB below 1 MHz at ss_hot (release 0.1 operating point).
The replica node sat 48 mV above VREG, so the replica device's g_o/gm was 10% above the main one's. Its supply term, g_o less gm times the gate's overshoot of VDD, is a near cancellation, and the difference left the replica node about 14 times the ripple of the scaled stage.
The replica stage of Eq. (3) now keeps its own gm, g_o, C_GD and drain capacitance, and the gap fell to 0.7 dB.
