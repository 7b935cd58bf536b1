# Loop: no operating point at ff_cold

The whole transistor loop at ff_cold (ff, 1.89 V, −40 °C) failed dynamic gmin, true gmin and source stepping in its first probe, and its transient operating point had not finished when the 45-minute bench limit ended the run.
The initial condition that starts the ring with one node low leaves clk_div standing high, and with the clock stopped the divider's reset flip-flop is dynamic: its output and first stage have no path to either rail, and at −40 °C the leakage that settles them at the other corners is too small. The divider alone at ff_cold needed true gmin stepping with clk_div high, and the whole loop's operating point with that initial condition did not converge within 15 CPU minutes (scratch decks at ff_cold, schematic).
The divider now sets its reset and the synchroniser's first stage asynchronously while reset_b is low (two 0.42 um PMOS) and still releases reset on a clock edge, and the whole loop's operating point at ff_cold converges in 7 s by dynamic gmin stepping.
