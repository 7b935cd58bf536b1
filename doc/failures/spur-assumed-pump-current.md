# Spur bench: static offset from an assumed pump current

The static-offset run moved the feedback edge by the zero-skew net charge over 0.9 uA per unit of N, the unit current of the first pump; since the pump's input diode grew to 15 units the unit current is about 0.45 uA, so every recorded cycle kept about half its net charge (-0.14 to -0.24 fC at tt, up to -1.2 fC at mismatch sample 6), and the ripple fit took that charge for ripple.
The deck took the pump current from the plan instead of the circuit, and nothing checked the net charge of the compensated cycle.
The skew now comes from the circuit at the run's corner and sample: a secant of the net charge over two skews gives the pump current, each run's cycle is balanced to within 5% of the uncompensated charge or 0.05 fC, and the measurement fails a record outside that.
