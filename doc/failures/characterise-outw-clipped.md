# Late outw flip out of reach at ss

The charge run reads the outw thresholds from the margin between the window sample and the end of the up or dn pulse. At ss and 125 °C a shorter charge run failed with outw low at every late error up to 60 ps, while the early side flipped between -36 and -48 ps.

**Cause.** Past about 45 ps the reference arrives before sel opens, so the up pulse starts at sel rise and stops growing. Its sample margin then stays at -27.0 to -27.3 ps, and the window flop flips at about -26.8 ps. The earlier run saw outw high at 45 and 60 ps with margins of -26.9 and -27.1 ps, so the late flip at ss rested on about 0.1 ps in either run. In the loop at ss, a late ring can therefore stay inside the window whatever its error.

**Fix.** A side whose margin has stopped growing (the two largest errors within 0.5 ps) and stays below the flip is accepted, and its threshold is taken as its largest error. Any other side without a flip still fails the run, as does a run with no flip on either side. The model follows this through the new `outw_centre_s`, which holds the midpoint of the two thresholds. The run prints the clipped margin and the flip, so that the design margin is visible. The PFD window flop needs about 1 ps more margin at ss before the late threshold is a real one.

We also found that the error set cannot be thinned freely, because each threshold is interpolated between the two errors that bracket its flip. A nine-point set, whose brackets at tt were 15 and 17 ps wide, moved the tt window from 24.7 to 28.7 ps, and a twelve-point set without -52 ps put the ss early threshold at -54 ps. The thirteen-point set brackets every flip within 12 ps and keeps -45 ps, which stays inside the sel window at ff.
