# Spur bench: static offset from an assumed pump current

The static-offset run moved the feedback edge by the zero-skew net charge over 0.9 uA per unit of N, the unit current of the first pump, while the pump with its 15-unit input diode gives 0.44 uA a unit at tt (the bench's own secant), so every recorded cycle kept about half its net charge: -0.14 to -0.24 fC at tt and up to -1.2 fC at mismatch sample 6 (schematic, bench spur, commit 04e3723), which the ripple fit took for ripple.
The deck took the pump current from the plan instead of the circuit, and nothing checked the net charge of the compensated cycle.
The skew now comes from the circuit at the run's corner and sample: a secant of the net charge over two skews gives the pump current, each recorded cycle is balanced to within 5% of its uncompensated charge or 0.05 fC, and the measurement fails a record outside that.
