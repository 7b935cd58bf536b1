# Regulator: closed form booked the drawn wiring to ground

On the extracted vco the supply equation missed the regulator bench by 3.37 dB at tt against the 3 dB row (signoff sim of the regulator bench, extracted, before commit c7b50de).
The measurement added every extracted capacitor on the gate node, the replica and VREG to that node's capacitance to ground, but 26 fF of the gate node's wiring runs to VDD and 25 fF to VREG, where the closed form has C_GS and the Miller term C_GD, and 49 fF of VREG's runs to VDD (C_DB).
Each capacitor is now booked to the term that its two nodes make, with tests of the booking; the same run then gives 1.70 dB at tt, and 1.26 to 1.96 dB over the corners.
