# Model: pump unit current of 0.9 uA misses the bandwidth and margin rows

The exact sampled loop on planned figures (model.sizing.scan, commit d390684, K = 1.2 to 2.5 GHz/V at 900 MHz, R and C at 0.8 to 1.2 of nominal) gives 1.73 to 5.12 MHz and 36.4° with Iu = 0.9 uA, against 1.0 to 3.5 MHz and 50°.
The ring's gain is about 1.6 GHz/V at 900 MHz instead of the planned 0.68 to 1.1 GHz/V, and with Iu independent of R the spread of K and R is too wide for any Iu (0.50 to 0.56 uA holds the bandwidth at 47.2 to 49.5°).
The model proposed Iu = 0.43 uA, since the bias cell's Vgs/R on the filter's poly makes Iu track R (1.04 to 2.45 MHz, 55.7°). The model bench then gave 2.00 to 3.77 MHz and 45.6° at the corners with the 0.9 uA design (commit bd7c48e), and the pump's input diode is now 15 units instead of 8, 0.47 uA a unit at tt, which gives 1.17 to 2.19 MHz and at least 56.0° (model, bench model, commit 9cf7b84).
