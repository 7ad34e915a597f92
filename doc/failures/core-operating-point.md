# Whole-loop operating point failed

ngspice found no operating point for the full core, while every block alone converged.

**Cause.** The PFD latches and arbiter are bistable, and with the bias and pump present gmin and source stepping wandered between states.

**Fix.** The loop bench powers the core up from a supply ramp with restart held and the reference low, lets the bias and pump settle with large steps, and starts the loop run from an operating point with every node given as a nodeset from that state. Restoring the state with .ic and uic was tried first and failed, because it leaves the devices' internal nodes at zero.
