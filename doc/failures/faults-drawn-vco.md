# Faults: schematic patches no longer reach the drawn vco

With the vco drawn, a fault that patches only its schematic leaves the simulated extraction unchanged: the decap fault of release 0.2 (source and drain on VDD, schematic only) left the vco alone at -34.9 dB and was not caught (signoff run of a scratch configuration of the vco alone with that fault, commit 00378d5), and in benches that probe the vco's inner nets the extraction's net names are lost to the unmatched schematic.
The decap fault is now planted in the schematic and the drawing alike, with the decap's gates on VSS, which netgen still matches; source and drain on VDD would need the decap's rails redrawn in the patch. The replica loop holds the regulator at -28.48 dB at tt and -25.41 dB at ss_hot without the decap (signoff sim of the regulator bench on a patched copy), under the -25 dB row, so the fault is a listed miss. The ring PMOS body fault now reaches the drawing too: its patch splits the ring row's n-well, keeps the output taps' half on VREG and ties the three stages' guard rings to VDD by a metal4 strap (DRC- and LVS-clean on a patched copy, commit cb86c1c), and the sideband bench then reads -29.30 dBc at tt against the -30 dBc row (signoff sim on a patched copy, extracted vco), so that fault is caught.
