* runner case: an instance of an unknown subcircuit
v1 a 0 1
x1 a 0 nokit_cell
.control
set num_threads=1
op
print v(a)
.endc
.end
