# Sideband: stretch goal missed at the slow, cold crossing

At ss, 1.71 V, −40 °C the sideband bench read −34.8 dBc on commit 04e3723, which meets the −30 dBc row but misses the −40 dBc stretch goal that the three corners meet (−42.9, −40.7 and −42.1 dBc; schematic, `signoff sim` with `--at temp=-40`).
There the ring runs in band 7, where no band unit is switched in and the band decoder's opposite path is gone, the tuning exponent is 2.86 against 2.08 at tt, and the output buffer's delay moves 114.5 ps/V with VDD against 30.9 ps/V at tt; by path the regulator's supply gives −39.5 dBc and output_buffer −42.5 dBc, 82 degrees apart (scratch path decks at the crossing).
Nothing was changed yet: a cascode on the regulator's input pairs, whose gate-drain capacitance puts the tone on VCTRL, and a clk_out front end whose delay moves less with VDD at low VREG and cold are the likely mends, and the case stands on the open list.
