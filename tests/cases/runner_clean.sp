* runner case: a clean operating point
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
print v(a)
.endc
.end
