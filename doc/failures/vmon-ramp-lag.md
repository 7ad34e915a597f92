# vmon thresholds fell outside the fine ramp

The threshold finder refused the ss and ff runs because an output flipped during a fast part of the ramp.

**Cause.** The first stage of each comparator has a dominant time constant of a few nanoseconds, so on a ramp of 3 mV a reference period the output flips up to 5 mV past the static threshold, the most for vlo at ss. The fine parts of the ramp were centred on the nominal thresholds with 4 to 6 mV either side. At ss the lower comparator also took 10 ns after the supply ramp to settle, because the divider taps charged slowly, so its first decisions were wrong.

**Fix.** Each fine part starts 3 mV before a nominal threshold and ends 9 mV past it. The divider is 200 kohm with 5 fF on each tap, and the first decision is read after 2.5 reference periods. The printed hysteresis (4 to 8 mV) is this lag on the bench ramp and not a property of the static threshold.
