# Spur bench: phase detector left set by the operating point

At mismatch sample 6 one run at N = 12 recorded -7.0 fC a cycle where its neighbours held within 0.07 fC.
Its operating point had solved the down flip-flop set, so the pump sank current for the 11 ns before the first reference edge; which way the flip-flop settles is a knife-edge of the operating-point iteration.
The bench now clears both flip-flops by holding the detector's reset line low in the operating point, as the loop bench does.
