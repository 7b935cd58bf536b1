# Regulator: lumped amplifier in the supply equation

The equation with the amplifier as A_a = gm1/G1 missed the .ac supply rejection by 14 dB below 1 MHz at ss_hot (20 dB with part of G1 to ground).
The low-frequency rejection is a small difference of large terms (pass device output conductance against the gate's overshoot of VDD), so it moves by 20 dB for a 50% change of one gm or gds.
The equation now keeps every amplifier transistor (input pairs, tails, mirror) as a node of the KCL solve; the gap is 0.3 to 0.4 dB.
Release 0.2 judges a closed form again, with the amplifier's supply and bias feed at X as lumped terms (see the note on the mirror feedthrough).
