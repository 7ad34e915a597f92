# Capture run missed its early step after the trim rebuild

## Symptom

With the rebuilt trim the capture run at tt stopped with "two injections lie less than T/64 apart". The steps were placed from the launch at -9/64, -1/16, 0, +1/16 and +9/64 T of the ring's own edge, but they landed at -0.132, +0.006, +0.018, +0.079 and +0.152 T.

## Cause

The foot of each stage is now weak, and at mid trim the trim units carry about half of its current. A ring that is late by T/8 at an injection is pulled past the reference, so the next count starts about 0.07 T early (the share over that step is 1.4 to 1.5 at tt, against 1.2 to 1.3 before). Every later step in the same run inherited that shift, so two steps merged and the early end was lost. Put last, the early step still landed at -0.120 T, short of the -0.125 T the reach row needs, because the four steps before it each carry a smaller shift.

## Fix

- The steps run from the late end to the early end, so the large shift of the early step comes last.
- When the steps land short of either end of the window (by T/128), the run is repeated once with every step moved by its own miss in the first run. At tt the second run landed at -0.132 and +0.148 T.
- The model takes the measured shift curve as before, so the overshoot is in the loop model and in its comparison with the transistor loop.
