# Regulator: replica pair starved in the .ac bench

The first .ac run showed a plain regulator: the frozen ring drew 0.26 mA against 0.73 mA running (tt), so the replica node sat at 0.61 V and the replica input pair carried no gm.
A ring at its metastable DC point draws far less than its running average, while the replica load is sized for the running ring.
The bench now measures the running ring's average current in a short transient of two rings alone and sinks the difference from VREG with a bench current source before the .op and .ac.
