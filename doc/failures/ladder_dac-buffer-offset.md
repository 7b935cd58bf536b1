# Ladder DAC: precharge buffer landed 50 mV low

The precharge buffer left VCTRL 48 to 56 mV below v_dac at the top code at every corner.
Short LVT PMOS mirrors with 0.7 V of drain-voltage difference (MP2 against MP3) copied 1.8 times the current, and the output mirrors mixed 1 um and 10 um fingers.
Mirrors now use equal finger widths and L = 1 um, and a diode level shift gives MP3 the drain voltage of MP2, leaving 1.2 to 3.7 mV at the end of precharge.
