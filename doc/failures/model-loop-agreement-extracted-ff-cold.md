# Model: agreement with the re-centred loop missed at ff_cold

On the drawn vco with the re-centred ring and bank, the model settled to 100 ps in 0.324 us at ff_cold against the transistor loop's 0.266 us, so model_agreement read 21.7% against the 20% row (CI's signoff run of commit 209d593, bench loop, extracted vco, band 3); tt and ss_hot read 8.0 and 7.1%.
Before the re-centre the same bench gave 14.9% at ff_cold (extracted vco of commit c7b50de, band 4, signoff sim), and release 0.2 gave 13.6% on the schematic; ff_cold's agreement was already known to rest on the pump's zero-skew charge, which moves with the DAC code and the ring's start, and its settling is short, so 58 ns of gap is 22%.
Not mended yet: the next step is to find which block figure of the model moved with the minimum-length ring at ff_cold (pump offset charge -0.499 fC, drift -0.60 MHz at 20 ns, K at lock 1816 MHz/V), with the loop bench at ff_cold alone.
