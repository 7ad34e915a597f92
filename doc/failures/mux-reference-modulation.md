# Reference modulated the ring through the mux

In the free-running ring the period moved by 4.4 to 6.8 ps between the reference-high and reference-low halves of every reference cycle. In lock this is a spur at f_ref on the fabric clock, and in the first loop runs it put the start error about 50 ps away from the free-running estimate.

**Cause.** The AOI mux's pull-up strength depended on the unselected reference input.

**Fix.** The mux is two tri-state inverters with the data devices on the rails and the enables at the output, switched make-before-break. The idle input now moves the period by at most 0.06 ps (ss). A first version showed 1 ps of ring-to-ref skew because the output kicked enable gates that were held with unequal strength; every enable gate now has an 8-fin hold.
