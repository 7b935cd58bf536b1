# Ring: band 7 margin at ss_hot lost in the kit's compatibility mode

Band 7 reached 1104 MHz at ss_hot and the high window threshold in decks run without the start-up file that signoff uses, but only 1030 MHz (7% above the 960 MHz target) with it.
The sky130 models need ngspice's HSPICE compatibility mode (ngbehavior=hsa), which makes the ring 6 to 7% slower, and the off-state switches of the band units loaded each node more than estimated.
Ring decks are run with that start-up file, and the unit switches are 30% narrower, which brings band 7 back to 1102 MHz at ss_hot with about 150 fF still on each node.
