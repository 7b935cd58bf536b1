# Model bench: ISF read at the default tolerance

With the period probe added before the kicked run, the ISF at tt came out with a 35 fs edge residual, an rms of 0.85 and a mean of 0.057, against 3 fs, 0.90 and 0.012 before, in 25 s instead of 45 s of CPU.
The tight tolerances were set by the `option` command, and the `reset` that takes the probed period drops every option set that way.
The tolerances are now a netlist `.options` line, which the reset keeps.
