# Output buffer: no output at VREG = 0.85 V

At VREG = 0.85 V the VREG-domain gates swung 0.6 V at tt and the level shifter did not flip at ss_hot.
Standard-threshold PMOS in the VREG domain had under 0.35 V of overdrive, and the level shifter's 3 um LVT NMOS at 0.85 V gate drive could not pull down against its 1 um PMOS at 1.71 V.
The VREG-domain PMOS are now LVT (L = 0.35 um), and the level shifter has 6 um LVT NMOS against 0.84 um PMOS.
