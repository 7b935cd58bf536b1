# pll_control: register writes lost just after reset

The first full run of the logic bench missed 44 checks: the ratio written right after reset never reached the port, so the loops locked at 900 MHz whatever N was asked.
The reset synchroniser holds the logic in reset for two reference cycles after reset_n rises, and the bench wrote in the first of them.
The bench now waits three cycles after each release, and the datasheet page gives the two lost cycles as a property of the register port.
