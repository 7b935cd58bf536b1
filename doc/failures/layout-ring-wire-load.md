# Layout: ring wire load above the schematic's estimate

Extracted at commit 11bb44d (signoff pex of the ring part, Magic, capacitance only), ring_b and ring_c carry 20 fF of wiring and ring_a 28 fF, against the 10 fF estimated in the ring schematic; each band unit's bottom-plate node carries 3.2 to 5.7 fF against 1 fF.
Most of it is metal inside the stage transistors (the stripes and gate bars of the 8-finger pfet and 4-finger nfet), the 25 um tracks and 10 to 14 um risers, and for the bank nodes the bottom plate of the kit's MIM cell over the substrate; ring_a adds the two tap inverters, the pull-up and a longer track. Magic also reports 1.8 to 5.7 fF of metal4-over-metal3 coupling across each MIM (about 5% of its value), where the capacitor's own top plate lies between the two metals.
Flipped stage pfets whose gate straps meet the nfet's, tracks 1.8 um apart and narrower bank columns took ring_b from 23.6 to 20.2 fF; the rest is for the schematic's estimates to follow.
