# Wake bench: VCTRL started standby anywhere

Two runs of the same wake deck began the standby with VCTRL at 0.38 V and at 0.90 V, so the precharge started from a different voltage in each.
VCTRL and the filter's C1 float in standby, and the operating point, solved while the logic's outputs were still undefined, left them wherever the iteration ended.
The wake decks now start both discharged by .ic, which gives the precharge its longest way.
