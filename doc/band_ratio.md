<!-- written by tools/band_ratio.py (make band-ratio); do not edit -->
# Band frequencies, extracted against schematic

Oscillator bench at tt, at the window's low and high taps (MHz; extracted is the drawn
vco's extraction, schematic the same bench with --schematic).

| Band | Schematic low | Extracted low | Ratio low | Schematic high | Extracted high | Ratio high |
|---|---|---|---|---|---|---|
| 0 | 294.3 | 279.9 | 0.951 | 480.2 | 460.9 | 0.960 |
| 1 | 364.8 | 340.2 | 0.932 | 594.7 | 559.7 | 0.941 |
| 2 | 454.0 | 413.4 | 0.911 | 739.1 | 679.0 | 0.919 |
| 3 | 568.0 | 502.0 | 0.884 | 922.3 | 822.4 | 0.892 |
| 4 | 714.3 | 608.1 | 0.851 | 1155.2 | 992.3 | 0.859 |
| 5 | 904.4 | 734.4 | 0.812 | 1451.5 | 1191.3 | 0.821 |
| 6 | 1154.8 | 883.9 | 0.765 | 1826.3 | 1420.3 | 0.778 |
| 7 | 1485.1 | 1056.3 | 0.711 | 2285.7 | 1673.5 | 0.732 |

Oscillator bench at ss_hot, at the window's low and high taps (MHz; extracted is the drawn
vco's extraction, schematic the same bench with --schematic).

| Band | Schematic low | Extracted low | Ratio low | Schematic high | Extracted high | Ratio high |
|---|---|---|---|---|---|---|
| 0 | 191.1 | 179.5 | 0.939 | 310.8 | 295.0 | 0.949 |
| 1 | 237.3 | 219.0 | 0.923 | 386.1 | 360.0 | 0.932 |
| 2 | 296.3 | 267.5 | 0.903 | 482.1 | 439.7 | 0.912 |
| 3 | 372.4 | 327.1 | 0.878 | 606.0 | 537.2 | 0.886 |
| 4 | 471.6 | 400.0 | 0.848 | 766.7 | 655.5 | 0.855 |
| 5 | 603.0 | 488.8 | 0.811 | 976.0 | 797.5 | 0.817 |
| 6 | 780.5 | 597.0 | 0.765 | 1247.7 | 965.7 | 0.774 |
| 7 | 1021.9 | 726.2 | 0.711 | 1586.5 | 1156.5 | 0.729 |

Oscillator bench at ff_cold, at the window's low and high taps (MHz; extracted is the drawn
vco's extraction, schematic the same bench with --schematic).

| Band | Schematic low | Extracted low | Ratio low | Schematic high | Extracted high | Ratio high |
|---|---|---|---|---|---|---|
| 0 | 474.3 | 456.2 | 0.962 | 754.3 | 731.5 | 0.970 |
| 1 | 585.6 | 551.3 | 0.941 | 929.7 | 882.5 | 0.949 |
| 2 | 724.4 | 664.8 | 0.918 | 1147.6 | 1061.8 | 0.925 |
| 3 | 899.2 | 799.4 | 0.889 | 1420.3 | 1273.4 | 0.897 |
| 4 | 1117.7 | 956.1 | 0.855 | 1755.6 | 1515.8 | 0.863 |
| 5 | 1392.9 | 1136.7 | 0.816 | 2168.0 | 1790.5 | 0.826 |
| 6 | 1741.0 | 1342.3 | 0.771 | 2670.1 | 2095.5 | 0.785 |
| 7 | 2177.6 | 1568.9 | 0.720 | 3262.1 | 2420.4 | 0.742 |

