# Output buffer: delay sensitivity at the slow, cold crossing

At ss, 1.71 V and −40 °C the sideband bench read buffer_ps_per_v = 114.5 ps/V against the 60 ps/V that the design review allots to the output path (schematic, `signoff sim` of 1725ff1 with `--at temp=-40`), while the three corners read 22.4 to 30.9 ps/V.
The rising edge carried it. A scratch deck of the buffer alone (clean drive at VREG = 1.15 V, VDD stepped by ±50 mV) put −113 ps/V on the rise and +22 ps/V on the fall, and split the rise into +24 ps/V in the shifter's fight (ML1 against ML2, later at higher VDD) and −137 ps/V in MD2's rise of clk_out (earlier at higher VDD), since the standard PMOS has little overdrive at 1.71 V and −40 °C and the 20 µm MD2 took 130 ps from its gate's half swing to clk_out's.

Three attempts failed before the mend, each in scratch decks of the buffer alone at the corners and crossings, with the ring's recorded osc replayed for duty cycle, unless said otherwise.

1. MD2 widened to 35 µm alone read −16 ps/V at the bench's condition, but +75 ps/V at VREG = 1.0 V (ss, −40 °C) and +50 ps/V at VREG = 1.05 V (ss_hot), because the 2 µm ML2 no longer returned the larger gate to VDD within half a period, so each rise began from a level that moved with VDD. ML2 is now widened with MD2.
2. A high-threshold ML2, to cut the shifter's fight, left the crossing at −87 ps/V with the 20 µm MD2, since the driver was the cause. With MD2 at 40 µm and a 6 µm high-threshold ML2 the fall moved by 59 ps/V at VREG = 1.0 V, likely because MD2 was released late and fought MD1, and with MI4 also at 6 µm clk_out stopped at the lowest precharge tap at ss, −40 °C. A 1 µm standard ML2 beside a 30 µm MD2 moved the fall by 78 ps/V for the same reason. ML2 stays a standard PMOS.
3. A stronger shifter (ML1 8 µm, ME3 20 µm, MD2 40 µm, ML2 3 µm) with MI4 at 6 µm to centre the duty cycle at 900 MHz read 35.6 ps/V at the crossing and 4.7 ps/V at tt (`signoff sim` of the uncommitted tree), but divider_low at ss, 1.71 V, −40 °C read a clk_out duty cycle of 36.2% against 40 to 60%. In a replay deck at VREG = 0.81 V the weaker MI4 and the larger ML1 gate left osc_buffered 0.06 V short of VREG and pull_down 0.3 V above ground, so MD1 fought MD2 and clk_out peaked at 1.37 V. ML1, ME3 and MI4 keep their sizes.

MD2 is now 40 µm and ML2 3 µm, and nothing else changed. In the scratch deck the crossing's rise is −38 ps/V (+49 ps/V in the fight, −93 ps/V in MD2) and its fall +1 ps/V. The sideband bench reads 37.9 ps/V at the slow, cold crossing, 3.2, 15.6 and 5.2 ps/V at tt, ss_hot and ff_cold and 15.9 ps/V at ff, 1.71 V, 125 °C (schematic, `signoff sim` of ecefac7). The sideband there reads −35.9 dBc against −34.8 dBc before. The divider_low rows hold at all six conditions with a duty cycle of 48.3 to 52.1%. The buffer's VDD current at 990 MHz rose from 0.53 to 0.64 mA at tt (divider bench).
