# Layout: decoupling MOS of the regulator broke the tap distance

Drawn as one device of 50 fingers inside one guard ring, the 2700/4 µm decoupling MOS of the regulator failed Magic's full rules with 43 errors of LU.2 (N-diffusion farther than 15 µm from a P-tap), one on each inner finger, in `signoff run` of drc, lvs and pex on the regulator part of the vco layout (layout script of commit 740b915 plus the first regulator drawing, not committed in that state).
The fingers are 54 µm wide, so the guard ring's top and bottom sides leave the middle 25 µm of every finger out of reach, and the ring's left and right sides are more than 100 µm from the inner fingers.
The device is now ten abutted units of five fingers, each in its own guard ring (W, L and the fifty fingers unchanged; the extracted fingers merge in LVS), which keeps every finger within 11 µm of a tap and widens the part from 218 to 232 µm.
