# Loop bench: phase detector left set by the operating point

With the transistor phase detector in the loop, VCTRL fell from its 1.144 V preset to 0.93 V before the first reference edge, the phase error swung to 3.9 ns and lock took 1.9 us instead of 1.1 us.
The operating point solved the down flip-flop with its output high (the divider output sits high in reset), so the pump sank current for the 45 ns before the reference started; the solution differed from run to run of the same deck.
The bench now clears both flip-flop outputs by .ic and holds the VCTRL preset until 1 ns before the first reference edge.
