* runner case: printing a vector that was never made
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
print v(nowhere)
.endc
.end
