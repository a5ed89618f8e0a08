ZQ sweep stalled on operating points and time steps
===================================================

The first benches/dev/zq.sp stepped the code with alter and ran an operating point for each code. Every point needed gmin stepping, because legs whose code is off leave stack nodes with no DC path, and the sweep would have taken about 20 minutes a corner. A transient with a binary counter on the code pins replaced it, but at a largest time step of 20 ps the time step collapsed 18 ps after an edge ("Timestep too small", at tt and ss), with the kit models reporting a static node as the culprit.

The bench now runs the counter transient with trtol=1 and a largest step of 5 ps, which completes at every corner. It also checks that each impedance has settled by comparing the current 60 ps before each sample, and prints the largest change.
