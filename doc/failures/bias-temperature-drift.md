# Bias: PTAT plus Vgs/R sum drifted over temperature

A sum of a weak-inversion PTAT core and a Vgs/R core moved pump current times filter resistance by 21% from -40 to 125 C at tt.
At the chosen densities the Vgs/R part was almost flat against temperature, so the PTAT part dominated the drift.
A single Vgs/R core biased at a higher density, close to the zero-tempco point of its gate voltage, now holds the product within -10% to +9% over the five corners.
