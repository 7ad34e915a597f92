# Harmonic lock without restart

The behavioural loop, started with the counter at an arbitrary phase against the reference, pulled vctrl to the bottom rail and settled at N·T = 2·T_ref (2 GHz at N = 16), a lock that the window flag cannot see.

**Cause.** The first injection came half a reference period away from the ring edge that the PFD compared, so the first corrections had the wrong sign.

**Fix.** Injection always starts from restart: sel is held high with the ring static at the reference level, and the next reference rising edge launches the ring with the count at zero. The loop bench starts every run this way.
