# mini.toml: configuration of the datasheet generator's test case
include = "signoff/mini.limits.toml"

[[bench]]
name    = "ring"
cell    = ["vco", "output_buffer"]
command = "true"

[[bench]]
name    = "spur"
cell    = ["pfd", "vco"]
command = "true"

[[bench]]
name    = "model"
cell    = ["vco"]
command = "true"

[[bench]]
name       = "logic"
command    = "true"
no_corners = "RTL"

[[spec]]
name   = "duty"
figure = "ring.duty_pct"
min    = 40
max    = 60
unit   = "%"
at     = {vdd = 1.71, temp = [-40, 125]}
about  = "clk_out duty cycle at the lowest tap"

[[fault]]
name  = "ring_slow"
patch = "tests/faults/none.patch"
fails = "spec:range_high"
