# Whole-loop operating point failed

ngspice found no operating point for the full core, while every block alone converged.

**Cause.** The PFD latches and arbiter are bistable, and with the bias and pump present gmin and source stepping wandered between states.

**Fix.** The loop bench powers the core up from a supply ramp with restart held and the reference low, lets the bias and pump settle with large steps, and starts the loop run from an operating point found with every node held at that state by .ic (without uic), which also sets the devices' internal nodes. Restoring the state with .ic and uic failed first, because it leaves the internal nodes at zero, and a .nodeset start failed at ff, where leakage alone sets the counter's latch nodes.
