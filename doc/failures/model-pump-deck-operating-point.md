# Model bench: pump deck read 1.08 mA of up current at tt, 1.89 V, -40 C

At tt, 1.89 V, -40 C the model bench's pump deck read 1.03 to 1.08 mA of up current for N = 12 to 18 against 6.3 to 9.4 uA down, and the loop model then found no unity-gain crossing and stopped.
The operating point had put the up switches' well, a node fed only through 290 kohm of xhigh poly and loaded by junction leakage, at 4.5e8 V; at -40 C that leakage is too small to pin it, and no other crossing or corner landed there.
The deck sets a nodeset of that well at VDD, and the bench refuses up and down currents of one N that differ by more than 25%, so such a point can no longer pass as a pump.
