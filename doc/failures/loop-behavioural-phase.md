# Loop bench aid: behavioural oscillator frozen by its operating point

The first behavioural loop showed clk_div stuck high and VCTRL pumped to the window's top, with the transient slowing to femtosecond steps.
The phase integrator's current source also flowed in the operating point, which charged the 1 pF phase node through its 1e15 ohm leak to 4e11 V, where sin() of the phase no longer resolves a cycle.
The phase current is now zero at time 0 (a ternary on time, since u(0) is 0.5 in ngspice), so the phase starts from 0 V and the aid locks.
