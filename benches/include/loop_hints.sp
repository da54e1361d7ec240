* OPERATING-POINT HINTS, TRANSLINEAR LOOPS
* A second try for a cold start that the shared hints lose. Left unhinted, these
* nodes start at 0 V, and from there the first Newton iteration of one mismatch
* sample at ss_hot (27 C) diverged to a not-a-number that every stepping
* fallback then started from. The values lie between those solved at ss_hot,
* 3.0 V and ff_cold, 3.6 V. They are not in the shared hints, because with them
* the ff_cold step deck lost its operating point.
.nodeset v(xdut.xclassab.loop_p)={vdd-0.78} v(xdut.xclassab.loop_n)=0.76
.nodeset v(xdut.xclassab.vbp_ab)={vdd-1.95} v(xdut.xclassab.vbn_ab)=1.71
