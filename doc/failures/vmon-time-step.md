# vmon bench stalled on coarse time steps

The first vmon ramp with a 200 ps step limit stopped with "timestep too small" within a few nanoseconds, and a 10 ps limit still stopped at ff.

**Cause.** The kit models stall where a node switches inside a long trapezoidal step, even in a chain of two inverters driven from a 50 ohm source. The failures came at clock edges, during the supply ramp, and where a comparator output crossed the threshold of the flip-flop input at no fixed time. The operating point also has no unique solution at ff, because the flip-flop holding while the clock is low is bistable and its nodes are set by leakage alone.

**Fix.** The bench powers up from a supply ramp, so the first operating point is at zero volts. The supply ramp and every clock edge carry collinear source points 10 ps apart, which make breakpoints, and the step limit is 5 ps. A run that still stalls is repeated once at 2.5 ps. The ramp and the holds together take 31 to 50 s of CPU a corner, depending on the load on the machine.
