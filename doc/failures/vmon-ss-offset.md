# vmon upper threshold spread at ss

With 4-fin loads and 100 nm current sources, 30 seeds moved the upper threshold by 8.7 mV (one sigma) at ss, against 3.6 mV at ff, and the nominal threshold sat 2.2 mV low.

**Cause.** At 125 °C and 0.665 V the PMOS loads needed so much gate voltage that the input pair's drains sat about 0.1 V above the tail, and the first stage gained only about 2. The mismatch of the short second-stage sink (6.7 mV sigma) then reached the input almost undivided.

**Fix.** The loads have 8 fins, which lowers their gate voltage, and the bias diode, tails and sinks are 400 nm long with four times the fins. The spread is now 3.4 mV for vhi and 3.1 mV for vlo at every corner, and the nominal thresholds sit within 0.3 mV of the divider taps.
