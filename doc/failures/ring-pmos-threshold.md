# Ring: standard-threshold PMOS starved the ring at low VREG

The first ring sizing with pfet_01v8 at L = 0.30 um barely moved its nodes, since an 8 um device gave 15 uA at |VGS| = 1.03 V (tt) and 1.6 uA at ff_cold.
That device's threshold at this length is close to 1 V and rises at -40 C, which leaves no overdrive at the low window threshold of VREG.
The ring PMOS is pfet_01v8_lvt at its minimum length of 0.35 um, which gives 314 uA for 8 um at 1.0 V and a PMOS-to-NMOS width ratio of 2.
