# Model: agreement with the re-centred loop missed at ff_cold

On the drawn vco with the re-centred ring and bank, the model settled to 100 ps in 0.324 us at ff_cold against the transistor loop's 0.266 us, so model_agreement read 21.7% against the 20% row (CI's signoff run of commit 209d593, bench loop, extracted vco, band 3); tt and ss_hot read 8.0 and 7.1%.
The transistor loop's undershoot there is 104.8 ps, 5 ps past the settling threshold, so the settling time hangs on the static phase error that the pump's zero-skew charge sets. Replaying the model on that run's own block decks with the zero-skew charge scaled by 1.1, 1.2 and 1.3 gave 15.4, 7.3 and 55.5%. The charge deck gave -0.50 fC because its 40 ps steps could not follow the two switch edges that make it: at the end of a zero-skew pulse the down switch turns off some 30 ps after the up switch. With 10 and 5 ps steps the same deck gave -0.585 and -0.600 fC (a pump-only copy gave -0.61 fC at 2 ps, and -0.58 fC at the loop bench's own 20 ps trapezoidal steps).
The charge deck now steps 10 ps at most. Replaying the model on the runs of 209d593 with the new deck's charge (the transistor runs and the other block decks unchanged) gave 6.9, 8.5 and 11.0% at tt, ss_hot and ff_cold (zero-skew charge -0.419, -0.263 and -0.585 fC); the deck's CPU rose from 353 to 483 s at tt, 260 to 496 s at ss_hot and 401 to 551 s at ff_cold, on a machine shared with other runs in both cases.
