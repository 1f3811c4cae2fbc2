Clean probe: a divider solves at the first Newton step
v1 1 0 1
r1 1 2 1k
r2 2 0 1k
.control
set num_threads=1
op
let half = v(2)
print half
.endc
.end
