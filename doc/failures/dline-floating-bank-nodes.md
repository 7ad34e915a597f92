# Delay line operating point failed at ff

The operating point of the ring failed at ff (-40 °C) with a timestep-too-small error.

**Cause.** An unselected bank capacitor floated behind its off transmission gate, so its node had no DC path.

**Fix.** A 1-fin park nFET on every bank node, gated by the coarse complement, holds unselected capacitors at ground.
