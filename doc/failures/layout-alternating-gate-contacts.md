# Layout: MOS with alternating gate contacts drawn open and shorted

The enable foot of the ring (24/0.15 um in 8 fingers) failed LVS as 15 devices with its gate shorted to its source, and failed DRC on metal1 spacing.
Below a gate length of 0.26 um with more than one finger the kit's generator alternates the poly contacts top and bottom, centres the diffusion and widens the finger pitch (0.48 um instead of 0.44 um); the `mos` primitive assumed contacts on top only, the narrower pitch and the diffusion 0.155 um below the cell centre.
`mos` now detects that case, takes the pitch from the generated cell's width, joins a bottom gate bar to the top one by metal2 and brings drain and source out in metal2, so the ring part passes DRC and LVS; other devices are drawn as before.
