# Loop bench: no lock at ss_hot within the run

With the pump's resized unit current the whole loop at ss_hot ended its 1.2 µs run with the phase error still at −108 ps, so locked was 0 (schematic, bench loop on commit d8fb08f).
The loop's bandwidth had halved with the pump current, and at ss_hot the undershoot of about −300 ps decays with the filter zero's slow time constant, falling under 100 ps only after about 1.2 µs.
The closed run now lasts 1.8 µs, which leaves room for the 16 locked cycles that lock asks for.
