# Regulator: replica load did not follow the ring

A replica load of an LVT diode and a poly resistor sat 110 to 160 mV off VREG, starving one side of the replica pair and leaving 45 degrees of phase margin at ff_cold.
The resistor gives a dynamic resistance equal to its static one, while the ring's is about a third of its static value, and poly does not track the transistors over corners.
The load is now a single LVT diode of L = 0.5 um, whose current tracks one eighth of the ring's within about 12% from 1.05 to 1.25 V at all three corners, sized for the ring with its output buffer, and the replica pair runs at a higher overdrive for a wider linear range.
