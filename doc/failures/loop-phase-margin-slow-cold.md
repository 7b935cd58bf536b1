# Loop: phase margin 45.2 deg at ss, 1.71 V, -40 C

The model bench at ss, 1.71 V, -40 C (commit d56a6ff) gave a least phase margin of 45.2 deg at N = 11 in band 6, with unity gain at 3.20 MHz, against the 50 deg row; every N missed, while the three corners held 57.5 to 60.1 deg.
The ring's gain is about f/(VCTRL - V0), with V0 its extrapolated threshold, which the crossings put between 0.47 V (ff, 125 C) and 0.75 V (ss, -40 C); cold and slow at the low supply the window's bottom lies 0.23 V above V0 and K at 900 MHz reached 2.75 GHz/V against 1.25 to 1.84 GHz/V elsewhere, while the bias cell's Vgs/R held the pump current times R within 10%, so the loop gain spread with K alone and the crossover ran up to the pole of R with C2, which the blocks on VCTRL had lowered to C1/17.5.
The pump's unit reference now adds (VCTRL - Vgs)/R of an LVT NMOS follower on the filter's poly to a 15% floor from the bias cell, so the pump current rises with the ring's overdrive; C1 is a fifth smaller and the filter's own C2 is sized so that the loop sees C1/20. The crossing then gives 53.4 deg and 2.28 to 3.08 MHz, the corners 58.7 to 60.8 deg (bench model, commit 9f1e4a5).
