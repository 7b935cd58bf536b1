# Standby: false operating points of the macro in standby

The first standby run read 277.6 µA of static current: its operating point, found by a plain Newton start under signoff's start-up file, put VCTRL at 2.78 V, the pump's filtered rail at about 4.5·10^8 V and 436 µA through the pump, which no circuit on a 1.8 V supply can do (bench standby, tt, scratch runs before commit 1e136c2, extracted vco).
With every block off, VCTRL and several inner nodes are held only by leakage, so Newton can wander to where the resistor and junction models no longer hold; gmin stepping (noopiter) finds the physical point instead, with VCTRL at 0.37 V, but there the window comparator's two NOR output latches sat at their metastable point and drew 24.0 µA.
The decks now find the operating point by gmin stepping and start both latch outputs from a decision (`.ic`), which gives 2.958 µA, and the bench checks that its block split agrees with the macro.
