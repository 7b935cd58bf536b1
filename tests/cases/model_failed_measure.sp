* model bench case: a measure that never triggers
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a 0 1k
.control
set num_threads=1
tran 0.1n 20n
meas tran crossing when v(a)=2 rise=1
echo "crossing = $&crossing"
.endc
.end
