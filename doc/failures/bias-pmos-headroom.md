# Bias: no headroom for regular-threshold PMOS mirrors

With pfet_01v8 mirrors the Vgs/R core ran its mirror into triode and delivered half the intended current at 1.8 V.
A pfet_01v8 diode needs 1.13 V at 3 uA (1.21 V at ff_cold), which with the reference and follower gate voltages exceeds the supply.
The core and output mirrors are pfet_01v8_lvt (0.6 V at the same current), and the follower is low-threshold too.
