# Loop bench: drift deck shorter than the closed run by a rounding

Once the loop bench stopped its closed run on settling (at 1.4000020 us at tt), its ring-drift deck ended at 1.4 us and the drift measurement refused it as shorter than the run, so the loop bench failed at tt (signoff sim, extracted, commit c7b50de).
ngspice substitutes a vector into a command with six significant digits, so the drift deck's run length lost the last digits of the closed run's.
The drift measurement now accepts a run within 1e-5 of the closed run's length, and the same bench then passed at tt with model_agreement unchanged (12.06%).
