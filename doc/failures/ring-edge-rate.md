# Slow ring edge at the PFD

In the tt loop run the ring node's rising edge takes 42 ps (10 to 90 %) against 5.4 ps for ref_pfd. The ring reaches its gated node in the PFD 3.7 ps later than the reference reaches its own, and the loop settles with the ring 6.6 ps early at the PFD pins and 2.9 ps early at the gated nodes, where the rest is the PFD and pump's own offset.

**Cause.** The fourth stage drives the mux ring input (48 fins), the PFD, the counter and the output buffer.

**Effect.** At tt the injected cycle is not disturbed (every fabric-clock period lies within 0.39 ps of T_ref/16, and within 0.66 ps at ss and ff), because the mux delays the slow ring edge by about as much as the offset the PFD leaves. That balance is not designed in, and it may not hold at other corners. The gated-node row of the design review (within 1 ps) is not met and stays open.

**Fix.** Not done yet. A buffer between the ring node and the PFD and counter, matched by one on the reference side, or a stronger fourth stage, would restore fast edges and leave the PFD offset alone to set the static error.
