Fallback probe: a capacitor fed by a current source has no DC solution
* Gmin and source stepping both fail here, so ngspice takes the end of a transient as the point.
i1 0 1 1u
c1 1 0 1n
.control
set num_threads=1
op
print v(1)
.endc
.end
