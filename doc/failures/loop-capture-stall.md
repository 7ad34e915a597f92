# Capture run stalled at ss

The loop bench builds its model from the block runs at its own corner, and at ss the capture run (capture_n16) stopped at 18.4 ns with "timestep too small" (ngspice named the inj_en source branch). No model comparison was made at ss.

**Cause.** The capture decks hold a 2.5 ps step limit, and the kit's FinFET models do not always converge from a step that long once the circuit moves. The characterisation runs met the same at ff with a 2 ps step.

**Fix.** A capture deck that stops with "timestep too small" is rerun at 1.25 ps and then at 1 ps, and the rerun is printed. The shares and sel edges are measured the same way at every step, and no check was changed.
