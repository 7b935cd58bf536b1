# Bias: start-up kick held the core off

The first start-up device pulled the PMOS diode of the Vgs/R core to ground and never let go, leaving the reference node at 80 mV instead of 0.55 V.
The kick starved the follower's drain, so the follower could not lift the reference node and the sense device that ends the kick never turned on.
The kick now lifts the follower gate from the supply through a minimum NMOS, which cuts itself off once the core runs, and the sense device is low-threshold.
