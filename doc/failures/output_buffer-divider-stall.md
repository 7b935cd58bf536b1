# Output buffer: divider clock stalled at low VREG

At ss, 1.71 V and −40 °C clk_div stopped below VREG = 0.9 V with the ring running in band 7 (343 MHz at 0.81 V), so a precharge to the lower DAC taps, or a band search that pulled VCTRL down, left the divider without a clock.
The level shifter's inputs came through an inverter and an enable NOR in the VREG domain, whose LVT PMOS have almost no overdrive there: the NOR's output stayed near VREG and the latch never flipped, and wider shifter devices only loaded those gates more.
The divider branch is now a ratioed shifter driven by osc_b alone (4.5 um LVT NMOS against a 0.63 um PMOS with osc_b on its gate), with the enable kept in the VDD stage; clk_div toggles down to VREG = 0.7 V there, and the row divider_low_vreg keeps the lowest precharge tap at 1.71 V and both temperature ends.
