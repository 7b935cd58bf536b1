| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest frequency of the fastest band | at least 900 | 1156.5 | MHz | ss_hot | 1156.5 | 1673.5 | met on the schematic |
| spur over fixed-seed mismatch samples | at most -33 | -66.178 | dBc | tt sample 2 | -70.186 | -66.178 | met on the schematic |
| least open-loop unity-gain frequency | at least 1 | 0.93713 | MHz | ss_hot | 0.93713 | 1.355 | missed on the schematic |
| failed checks of the self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| standby exit to lock detect on transistors | at most 5 |  | us |  |  |  | not measured |
| supply current in standby | at most 10 |  | uA |  |  |  | not measured (stretch) |
| clk_out duty cycle at the lowest tap | at least 40, at most 60 | 53.658 | % | ss_hot temp=-40 vdd=1.71 | 47.737 | 53.658 | met on the schematic |
