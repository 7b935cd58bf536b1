# Slow corner benches: the clk_out gate and the pfd's ref gate

With the clk_out gate and the pfd's clock gates of this release, three decks failed at ss_hot in CI of bbad2ad (extracted vco, other cells schematic): the model bench's tuning probe, the loop bench's charge deck and the model bench's ring noise deck.
clk_out now rises only once the gate has opened, so the tuning deck's 30 ns probe saw only three rising edges (the third at 18.9 ns); the ref gate delays the up current's onset to about 0.7 ns, past the 0.6 ns that the pump timing allowed; and with the ring held mid-edge the gate's flip-flops and latch left the ring noise deck's noise analysis without a DC solution.
The probe lasts 45 ns, the onset is timed up to 0.9 ns with the plateau averaged from 0.9 to 1.2 ns (tests for 0.7 ns and for 1.0 ns, which fails), and the ring noise deck holds 1 Tohm from every node to ground, which moved its figures by at most 0.03% at tt.
