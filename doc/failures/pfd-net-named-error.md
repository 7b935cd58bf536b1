# PFD: internal net name stopped the bench runner

The first cut named the window latch nets error and error_b, and ngspice prints node names in its log, so the runner's scan for "error" failed every bench that held the pfd.
The runner rejects any log line that matches its failure patterns, whatever the source.
The latch nets are now outside_window and inside_window.
