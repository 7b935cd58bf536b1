# mini.limits.toml: limits of the datasheet generator's test case
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.71
temp    = 125
res     = "high"
cap     = "high"

[[spec]]
name   = "range_high"
figure = "ring.high_mhz"
min    = 900
unit   = "MHz"
about  = "highest frequency of the fastest band"

[[spec]]
name    = "spur_mismatch"
figure  = "spur.spur_dbc"
max     = -33
unit    = "dBc"
samples = 3
about   = "spur over fixed-seed mismatch samples"

[[spec]]
name   = "bandwidth_low"
figure = "model.bandwidth_min_mhz"
min    = 1.0
unit   = "MHz"
about  = "least open-loop unity-gain frequency"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
reason  = "RTL"
about   = "failed checks of the self-checking bench"

[[spec]]
name    = "relock_transistors"
figure  = "wake.relock_us"
max     = 5
unit    = "us"
corners = ["tt"]
reason  = "long"
about   = "standby exit to lock detect on transistors"

[[spec]]
name    = "standby_current"
figure  = "standby.current_ua"
max     = 10
unit    = "uA"
corners = ["tt"]
stretch = true
reason  = "typical only"
about   = "supply current in standby"
